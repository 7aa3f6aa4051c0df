* Output offset at the present pins

* Leaves offset_read_mv, v(outp) - v(outn) in mV, and offset_read_ok in plot const. A read
* counts only when both buffer inputs sit within 50 mV of va, because a failed operating
* point turns into a transient one without a word.
setplot const
let offset_read_ok = 0
let offset_read_mv = 0
op
let offset_input = max(abs(v(xdut.i5p) - v(xdut.va)), abs(v(xdut.i5n) - v(xdut.va)))
let const.offset_read_ok = offset_input lt 0.05
let const.offset_read_mv = 1000 * (v(outp) - v(outn))
destroy $curplot
setplot const

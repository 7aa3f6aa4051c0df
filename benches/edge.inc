* Edge of the current AC plot

* Sets edge_ref (dB at 1 kHz) and edge_cross (Hz, 0 when there is no -3 dB point).
* A failed measure keeps the value set before it, so both start at values no circuit gives.
let edge_curve = db(v(outp) - v(outn))
let edge_ref = 1000
meas ac edge_ref find edge_curve at=1k
let edge_drop = edge_ref - 3
let edge_cross = 0
if edge_ref < 1000
  meas ac edge_cross when edge_curve=$&edge_drop fall=1
end

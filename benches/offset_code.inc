* Offset trim pins

* Needs offset_code (0 to 127) in plot const. Drives trim0 to trim6 to 0 V or vdd, offset
* binary: code 64 is the mid code, and a higher code raises v(outp) - v(outn).
setplot const
let offset_rest = offset_code
foreach offset_pin vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6
  let offset_level = (offset_rest - 2 * floor(offset_rest / 2)) * @vdd[dc]
  alter @{$offset_pin}[dc] = $&offset_level
  let offset_rest = floor(offset_rest / 2)
end

* Stopband attenuation at the trimmed setting

* Needs target (Hz) in plot const. Prints atten_db, the smallest attenuation from four
* times the edge to 500 MHz, relative to the gain at 1 kHz.
.include trim.inc

if trim_found
  let atten_start = 4 * trim_edge
  if atten_start < 500e6
    ac dec 200 1k 500meg
    let atten_curve = db(v(outp) - v(outn))
    let atten_ref = 1000
    let atten_peak = 1000
    meas ac atten_ref find atten_curve at=1k
    meas ac atten_peak max atten_curve from=$&atten_start to=500e6
    if atten_ref < 1000
      if atten_peak < 1000
        let atten_db = atten_ref - atten_peak
        echo "atten_db = $&atten_db"
      end
    end
  else
    echo "atten: four times the edge lies above 500 MHz"
  end
end

* Stopband attenuation at the trimmed setting

* Needs target (Hz) in plot const. Prints atten_db, the smallest attenuation from four
* times the edge to 500 MHz, relative to the gain at 1 kHz.
* Vectors named at... confuse meas, which reads them as its at= keyword.
.include trim.inc

if trim_found
  let stop_start = 4 * trim_edge
  if stop_start < 500e6
    ac dec 200 1k 500meg
    let stop_curve = db(v(outp) - v(outn))
    let stop_ref = 1000
    let stop_peak = 1000
    meas ac stop_ref find stop_curve at=1k
    meas ac stop_peak max stop_curve from=$&stop_start to=500e6
    if stop_ref < 1000
      if stop_peak < 1000
        let atten_db = stop_ref - stop_peak
        echo "atten_db = $&atten_db"
      end
    end
  else
    echo "atten: four times the edge lies above 500 MHz"
  end
end

* write the tuned response for the plots
.include response.inc

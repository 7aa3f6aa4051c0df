* Signal-to-noise ratio at the trimmed setting

* Needs target (Hz) in plot const. The signal is the 400 mVppd tone at 5 MHz times the
* AC gain there, and the noise is that of v(outp,outn) integrated from 10 kHz to twice
* the edge. Prints gain_5m_db, noise_uv and snr_db.
.include trim.inc

if trim_found
  * gain at 5 MHz
  setplot const
  let snr_gain = 0
  ac lin 1 5meg 5meg
  let const.snr_gain = mag(v(outp) - v(outn))
  destroy $curplot
  let gain_5m_db = 20 * log10(snr_gain)
  echo "gain_5m_db = $&gain_5m_db"

  * integrate the output noise
  * The noise analysis refuses to run under a save list, so it is widened first.
  setplot const
  let snr_noise = 0
  let snr_stop = 2 * trim_edge
  save all
  noise v(outp,outn) vsp dec 50 10k $&snr_stop
  let const.snr_noise = onoise_total
  let noise_uv = 1e6 * onoise_total
  echo "noise_uv = $&noise_uv"

  if snr_noise > 0
    let snr_signal = snr_gain * 0.4 / (2 * sqrt(2))
    let snr_db = 20 * log10(snr_signal / snr_noise)
    echo "snr_db = $&snr_db"
  else
    echo "snr: no output noise"
  end
end

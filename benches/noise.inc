* Output noise by device at the trimmed setting

* Needs target (Hz) in plot const and the variable noise_tag (the setting in MHz). Prints
* n<tag>_gain_5m_db, n<tag>_noise_uv and n<tag>_snr_db as snr.inc does, and writes the
* integrated noise of v(outp,outn) from 10 kHz to twice the edge, in total and for every
* device, to noise<tag>.raw (ascii) in the run folder for scripts/noise_groups.py.
.include trim.inc

if trim_found
  * gain at 5 MHz
  setplot const
  let noise_gain = 0
  ac lin 1 5meg 5meg
  let const.noise_gain = mag(v(outp) - v(outn))
  destroy $curplot
  let noise_gain_db = 20 * log10(noise_gain)
  echo "n{$noise_tag}_gain_5m_db = $&noise_gain_db"

  * integrate the output noise, keeping each device's part
  * The noise analysis refuses to run under a save list, so it is widened first. The last
  * argument asks for the summary by device, which fills the integrated plot.
  setplot const
  let noise_total = 0
  let noise_stop = 2 * trim_edge
  save all
  noise v(outp,outn) vsp dec 50 10k $&noise_stop 1

  * write the integrated plot before any vector of this fragment joins it
  set filetype=ascii
  write noise{$noise_tag}.raw
  let const.noise_total = onoise_total
  let noise_uv = 1e6 * onoise_total
  echo "n{$noise_tag}_noise_uv = $&noise_uv"

  * drop the integrated plot and the spectral densities
  * delete clears the widened save list, so the next trim search saves the outputs alone.
  destroy $curplot
  destroy $curplot
  delete all
  save outp outn

  if noise_total > 0
    let noise_signal = noise_gain * 0.4 / (2 * sqrt(2))
    let noise_snr_db = 20 * log10(noise_signal / noise_total)
    echo "n{$noise_tag}_snr_db = $&noise_snr_db"
  else
    echo "noise: no output noise at the $noise_tag MHz setting"
  end
else
  echo "noise: no trim at the $noise_tag MHz setting, so no noise{$noise_tag}.raw"
end

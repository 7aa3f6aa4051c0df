* Amplitude and settling of a tone after a change

* Needs tone_freq (Hz), tone_change and tone_end (s, the span in which one setting
* holds) and tone_ac (V, the AC amplitude of v(outp)-v(outn) at that setting), the
* variable tone_tag, tone_err_max and tone_done in plot const, and a linearized
* transient plot as the current one, whose step divides the tone's period.
* The amplitude is the projection onto the tone over the last two periods of the span,
* so harmonics and the DC level drop out. The settled waveform is the last period,
* repeated back to the change, and the settling time is the time from the change to
* the last sample that lies further from it than 1% of the amplitude.
* Prints <tag>_amp_mv, <tag>_ac_mv, <tag>_settle_ns and <tag>_err_pct (amplitude
* against tone_ac), raises tone_err_max to the error's magnitude where it is larger and
* counts the error in tone_done. Prints no error when the tone has not settled two
* periods before the end of the span.
let tone_dt = time[1] - time[0]
let tone_count = length(time)
let tone_period = floor(1 / (tone_freq * tone_dt) + 0.5)
let tone_first = floor((tone_change - time[0]) / tone_dt + 0.5)
let tone_last = floor((tone_end - time[0]) / tone_dt + 0.5)

if tone_first >= 0 & tone_last < tone_count & tone_last - tone_first >= 3 * tone_period & tone_ac > 0
  * settled amplitude over the last two periods
  let tone_wave = v(outp) - v(outn)
  let tone_from = tone_last - 2 * tone_period
  let tone_to = tone_last - 1
  let tone_time = time[$&tone_from,$&tone_to]
  let tone_part = tone_wave[$&tone_from,$&tone_to]
  let tone_phase = 2 * pi * tone_freq * tone_time
  let tone_cos = 2 * mean(tone_part * cos(tone_phase))
  let tone_sin = 2 * mean(tone_part * sin(tone_phase))
  let tone_amp = sqrt(tone_cos * tone_cos + tone_sin * tone_sin)

  * compare each earlier period with the last, newest first
  let tone_from = tone_last - tone_period
  let tone_reference = tone_wave[$&tone_from,$&tone_to]
  let tone_band = 0.01 * tone_amp
  let tone_settled = tone_first
  let tone_block = tone_from - tone_period
  while tone_block + tone_period > tone_first
    let tone_from = tone_block
    if tone_from < tone_first
      let tone_from = tone_first
    end
    let tone_to = tone_block + tone_period - 1
    let tone_offset = tone_from - tone_block
    let tone_end_offset = tone_period - 1
    let tone_part = tone_wave[$&tone_from,$&tone_to]
    let tone_same = tone_reference[$&tone_offset,$&tone_end_offset]
    let tone_over = abs(tone_part - tone_same) gt tone_band
    if vecmax(tone_over) > 0
      let tone_place = vector(length(tone_over))
      let tone_settled = tone_from + vecmax(tone_over * tone_place) + 1
      break
    end
    let tone_block = tone_block - tone_period
  end

  * report against the AC amplitude
  let tone_amp_mv = 1000 * tone_amp
  let tone_ac_mv = 1000 * tone_ac
  let tone_settle_ns = 1e9 * (tone_settled - tone_first) * tone_dt
  echo "{$tone_tag}_amp_mv = $&tone_amp_mv"
  echo "{$tone_tag}_ac_mv = $&tone_ac_mv"
  echo "{$tone_tag}_settle_ns = $&tone_settle_ns"
  if tone_settled <= tone_last - 2 * tone_period
    let tone_err_pct = 100 * (tone_amp / tone_ac - 1)
    echo "{$tone_tag}_err_pct = $&tone_err_pct"
    if abs(tone_err_pct) > tone_err_max
      let const.tone_err_max = abs(tone_err_pct)
    end
    let const.tone_done = tone_done + 1
  else
    echo "tone: $tone_tag has not settled two periods before the end of its span"
  end
else
  echo "tone: the $tone_tag span lies outside the run, is shorter than three periods, or has no AC amplitude"
end

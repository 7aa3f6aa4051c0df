* Code and vc of the tt 40 MHz setting

* Both are trim_code and trim_vc_v of the gd40 bench at tt with the extracted B1. The
* benches that hold them run each mismatch sample or supply untuned at one setting, and
* mc40_setting keeps their edge within 3% of 40 MHz.
setplot const
let setting_code = 2
let setting_vc = 1.2598
let code = setting_code
.include code.inc
alter @vvc[dc] = $&setting_vc

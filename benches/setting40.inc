* Code and vc of the tt 40 MHz setting

* Both are trim_code and trim_vc_v of the gd40 bench at tt. The benches that hold them
* run each mismatch sample or supply untuned at one setting, so change them here together
* when the code rule or the circuits move the setting.
setplot const
let setting_code = 1
let setting_vc = 1.3844
let code = setting_code
.include code.inc
alter @vvc[dc] = $&setting_vc

* overload: the tone at twice full scale from 20 to 30 us, then at full scale
.include "benches/chip.spice"

* the amplitude steps at zero crossings of the tone
ecm cms 0 vcm 0 1
bsig sig 0 v = 0.206 * sin(2 * pi * 100e3 * time) * (1 + (time > 20e-6) * (time < 30e-6))
esp sp cms sig 0 1
esn sn cms sig 0 -1
rsp sp vinp 100
rsn sn vinn 100

.include "benches/stress_run.spice"
.end

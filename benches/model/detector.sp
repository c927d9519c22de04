* yelenv model bench: the Verilog-A model on the envelope, gain at 200 mV and IAV over the carrier range
.include model_card.spice

.param amp=0.2 h=0.1 fmod=1e6
.csparam amp_value = {amp}

* envelope, h = 10 % with 1 MHz square modulation and 50 ns edges
venv env 0 pulse({amp} {amp*(1-h)} {0.5/fmod} 50n 50n {0.5/fmod-50n} {1/fmod})
vcal cal 0 0
vnoise noise 0 0
vgndrf gndrf 0 0
Ndet env cal noise vo vav vb gndrf state dout yelenv_fit

* The operating point is the loop settled on the '1' level. The modulation then lowers the
* envelope's mean, which the loop follows on its own time constant (6 us in reception), so the
* windows start 50 us in.
.tran 5n 60u

.control
set num_threads=1
run
meas tran vo_high max v(vo) from=52u to=56u
meas tran vo_low min v(vo) from=52u to=56u
let swing = vo_high - vo_low
echo "swing_v = $&swing" > detector.txt

echo "* amp iav vb_early vb_late" > detector_sweep.txt
foreach level 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5
  alterparam amp = $level
  reset
  run
  meas tran iav avg i(vgndrf) from=52u to=56u
  meas tran vb_early avg v(vb) from=48u to=52u
  meas tran vb_late avg v(vb) from=52u to=56u
  echo "$level $&iav $&vb_early $&vb_late" >> detector_sweep.txt
end
.endc
.end

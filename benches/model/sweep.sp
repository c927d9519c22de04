* yelenv model sweep: gain and IAV of the Verilog-A model against carrier amplitude, h = 10, 20 and 50 %
.include model_card.spice

.param amp=0.2 h=0.1 fmod=1e6
venv env 0 pulse({amp} {amp*(1-h)} {0.5/fmod} 50n 50n {0.5/fmod-50n} {1/fmod})
vcal cal 0 0
vnoise noise 0 0
vgndrf gndrf 0 0
Ndet env cal noise vo vav vb gndrf state dout yelenv_fit

.tran 5n 60u

.control
set num_threads=1
echo "* h amp swing iav" > sweep.txt
foreach index 0.1 0.2 0.5
  alterparam h = $index
  foreach level 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
    alterparam amp = $level
    reset
    run
    meas tran vo_high max v(vo) from=52u to=56u
    meas tran vo_low min v(vo) from=52u to=56u
    meas tran iav avg i(vgndrf) from=52u to=56u
    let swing = vo_high - vo_low
    echo "$index $level $&swing $&iav" >> sweep.txt
  end
end
.endc
.end

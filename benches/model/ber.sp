* yelenv BER map: the Verilog-A model decoding 2000 bits of PRBS7 with the detector's noise
.include model_card.spice
.include ber_point.spice
.include ber_source.inc

.param bitrate=2e6 tbit={1/bitrate} tpre=40u
.csparam tbit_value = {tbit}
.csparam tfirst_value = {tpre+8*tbit}
.csparam vdd_value = {vdd_value}

* acquisition: the alternating preamble from the operating point to tpre, then 8 preamble bits
* and the data from the generated source
vacq acq 0 pulse({amp*(1-h)} {amp} 0 {0.1*tbit} {0.1*tbit} {0.9*tbit} {2*tbit})
benv env 0 v = time < tpre ? v(acq) : v(data)

* Held gaussian noise at the comparator input, its rms and bandwidth from the noise bench
vnoise noise 0 dc 0 trrandom(2 {tsample} 0 {sigma})

vcal cal 0 0
vgndrf gndrf 0 0
Ndet env cal noise vo vav vb gndrf state dout yelenv_fit

.tran 10n {tpre+2010*tbit}

.control
set num_threads=1
save v(dout) v(vo) v(vav)
run
let dout = v(dout)
let vdiff = v(vo) - v(vav)
set wr_singlescale
set wr_vecnames
wrdata ber.dat dout vdiff
echo "bit_s = $&tbit_value" > ber.params
echo "t_first_s = $&tfirst_value" >> ber.params
echo "vdd = $&vdd_value" >> ber.params
.endc
.end

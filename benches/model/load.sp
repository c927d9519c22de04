* yelenv model bench: pair, load, RM, CM and the error amplifier at the loop's operating point, carrier off
.include sources.spice
.include operating_point.spice

.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcalon calon 0 {vdd}
vt4 t4 0 {vdd}
vt0 t0 0 0

* pair: VB forced, VO held at the loop's VAV
ibp vdd nbp 100n
XNBP nbp nbp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIP irefp nbp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspp rfpp 0 100
rsnp rfnp 0 100
vgp gndp 0 0
vbp vbp 0 {vb0}
vop vop 0 {vav0}
XBP rfpp rfnp vbp g1p g2p 0 yelenv_bias
XCP vdd 0 gndp g1p g2p ampp vop vavp irefp en 0 t4 t0 t0 t0 t0 doutp yelenv_core
XLP doutp 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2

* load: pair off, VO and VAV tied and swept
ibl vdd nbl 100n
XNBL nbl nbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIL irefl nbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspl rfpl 0 100
rsnl rfnl 0 100
vgl gndl 0 0
vbl vbl 0 0
vavl vavl 0 {vav0}
vtie vol vavl 0
XBL rfpl rfnl vbl g1l g2l 0 yelenv_bias
XCL vdd 0 gndl g1l g2l ampl vol vavl irefl en 0 t4 t0 t0 t0 t0 doutl yelenv_core
XLL doutl 0 0 vdd vdd outl sky130_fd_sc_hd__buf_2

* RM, output conductance, CM and VO's capacitance: pair at VB0, VO and VAV on separate sources
ibr vdd nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR irefr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspr rfpr 0 100
rsnr rfnr 0 100
vgr gndr 0 0
vbr vbr 0 {vb0}
vor vor 0 {vav0} ac 0
vavr vavr 0 {vav0} ac 0
XBR rfpr rfnr vbr g1r g2r 0 yelenv_bias
XCR vdd 0 gndr g1r g2r ampr vor vavr irefr en 0 t4 t0 t0 t0 t0 doutr yelenv_core
XLR doutr 0 0 vdd vdd outr sky130_fd_sc_hd__buf_2

* calibration short: CAL high, VO and VAV on separate sources
ibs vdd nbs 100n
XNBS nbs nbs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIS irefs nbs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rsps rfps 0 100
rsns rfns 0 100
vgs gnds 0 0
vbs vbs 0 {vb0}
vos vos 0 {vav0}
vavs vavs 0 {vav0}
XBS rfps rfns vbs g1s g2s 0 yelenv_bias
XCS vdd 0 gnds g1s g2s amps vos vavs irefs en calon t4 t0 t0 t0 t0 douts yelenv_core
XLS douts 0 0 vdd vdd outs sky130_fd_sc_hd__buf_2

* load's impedance at VO: VB forced, a test current into VO
ibq vdd nbq 100n
XNBQ nbq nbq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIQ irefq nbq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspq rfpq 0 100
rsnq rfnq 0 100
vgq gndq 0 0
vbq vbq 0 {vb0}
iq voq 0 dc 0 ac 0
XBQ rfpq rfnq vbq g1q g2q 0 yelenv_bias
XCQ vdd 0 gndq g1q g2q ampq voq vavq irefq en 0 t4 t0 t0 t0 t0 doutq yelenv_core
XLQ doutq 0 0 vdd vdd outq sky130_fd_sc_hd__buf_2

* error amplifier in reception: VB forced, VAV swept, VO tied to VAV
iba vdd nba 100n
XNBA nba nba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIA irefa nba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspa rfpa 0 100
rsna rfna 0 100
vga gnda 0 0
vba vba 0 {vb0} ac 0
vava vava 0 {vav0}
vtia voa vava 0
XBA rfpa rfna vba g1a g2a 0 yelenv_bias
XCA vdd 0 gnda g1a g2a vba voa vava irefa en 0 t4 t0 t0 t0 t0 douta yelenv_core
XLA douta 0 0 vdd vdd outa sky130_fd_sc_hd__buf_2

* error amplifier during CAL
ibc vdd nbc 100n
XNBC nbc nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIC irefc nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspc rfpc 0 100
rsnc rfnc 0 100
vgc gndc 0 0
vbc vbc 0 {vb0} ac 0
vavc vavc 0 {vav0}
vtic voc vavc 0
XBC rfpc rfnc vbc g1c g2c 0 yelenv_bias
XCC vdd 0 gndc g1c g2c vbc voc vavc irefc en calon t4 t0 t0 t0 t0 doutc yelenv_core
XLC doutc 0 0 vdd vdd outc sky130_fd_sc_hd__buf_2

.csparam vb_op = {vb0}
.csparam vav_op = {vav0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pair_from = vb_op - 0.35
let pair_to = vb_op + 0.1
let load_from = vav_op - 0.15
let load_to = vav_op + 0.15
let rm_from = vav_op - 0.01
let rm_to = vav_op + 0.01
let amp_from = vav_op - 0.3
let amp_to = vav_op + 0.3
let out_from = vb_op - 0.1
let out_to = vb_op + 0.1

* pair current against VB
dc vbp $&pair_from $&pair_to 5m
let ipair = i(vgp)
wrdata pair_dc.dat ipair

* load current against VAV
dc vavl $&load_from $&load_to 5m
let iload = i(vtie)
wrdata load_dc.dat iload

* RM and output conductance, from VO 10 mV either side
dc vor $&rm_from $&rm_to 0.01
let ivo = -i(vor)
let ivav = -i(vavr)
wrdata rm_dc.dat ivo ivav
dc vos $&rm_from $&rm_to 0.01
let ishort = -i(vavs)
wrdata short_dc.dat ishort

* error amplifier output current against VAV and against VB
dc vava $&amp_from $&amp_to 2m
let iout = i(vba)
wrdata amp_rx_vav.dat iout
dc vba $&out_from $&out_to 10m
let iout = i(vba)
wrdata amp_rx_vb.dat iout
dc vavc $&amp_from $&amp_to 2m
let iout = i(vbc)
wrdata amp_cal_vav.dat iout
dc vbc $&out_from $&out_to 10m
let iout = i(vbc)
wrdata amp_cal_vb.dat iout

* capacitance at VAV (VO moving with it), at VO (VAV still) and at VB, from the imaginary parts
alter vor ac = 1
alter vavr ac = 1
ac lin 1 1e6 1e6
let cvav = -imag(i(vavr)) / (2 * pi * 1e6)
echo "cvav = $&cvav" > capacitance.txt
alter vavr ac = 0
ac lin 1 1e6 1e6
let cvo = -imag(i(vor)) / (2 * pi * 1e6)
echo "cvo = $&cvo" >> capacitance.txt
alter vor ac = 0
alter vba ac = 1
ac lin 1 1e4 1e4
let cvb = -imag(i(vba)) / (2 * pi * 1e4)
echo "cvb = $&cvb" >> capacitance.txt
alter vba ac = 0
alter iq ac = 1
ac dec 10 1e4 1e8
let zr = real(v(voq))
let zi = imag(v(voq))
wrdata load_ac.dat zr zi
.endc
.end

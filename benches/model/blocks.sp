* yelenv model bench: block runs of the detector, carrier off
.include sources.spice

.param vdd=1.8
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt4 t4 0 {vdd}
vt0 t0 0 0

* the loop closed, CAL low
ibx vdd nbx 100n
XNBX nbx nbx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIX irefx nbx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspx rfpx 0 100
rsnx rfnx 0 100
vgx gndx 0 0
XBX rfpx rfnx vbx g1x g2x 0 yelenv_bias
XCX vdd 0 gndx g1x g2x vbx vox vavx irefx en 0 t4 t0 t0 t0 t0 doutx yelenv_core
XLX doutx 0 0 vdd vdd outx sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let vb0 = v(vbx)
let vav0 = v(vavx)
let iav0 = i(vgx)
let vref0 = v(irefx)
echo "vb0 = $&vb0" > operating_point.txt
echo "vav0 = $&vav0" >> operating_point.txt
echo "iav0 = $&iav0" >> operating_point.txt
echo "vref = $&vref0" >> operating_point.txt
echo ".param vb0 = $&vb0 vav0 = $&vav0" > operating_point.spice
.endc
.end

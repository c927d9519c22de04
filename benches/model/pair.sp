* yelenv model bench: rectified pair current against VB and carrier, VO held
.include sources.spice
.include operating_point.spice

.param vdd=1.8 fcarrier=915e6 vbshift=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt4 t4 0 {vdd}
vt0 t0 0 0

ibp vdd nbp 100n
XNBP nbp nbp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIP irefp nbp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* carrier levels of 300 ns each, 100 ohm a side
* The gates' DC level moves with the carrier level and settles through RB and CB on about 55 ns,
* so each level is averaged over its last 100 ns only.
vlev lev 0 pwl(0 0 200n 0 210n 0.05 500n 0.05 510n 0.2 800n 0.2 810n 0.35 1100n 0.35 1110n 0.5 1400n 0.5)
bsp sp 0 v = 0.5*v(lev)*sin(2*pi*fcarrier*time)
bsn sn 0 v = -0.5*v(lev)*sin(2*pi*fcarrier*time)
rsp sp rfp 100
rsn sn rfn 100
vgp gndp 0 0
vbp vbp 0 {vb0+vbshift}
vop vop 0 {vav0}
XBP rfp rfn vbp g1p g2p 0 yelenv_bias
XCP vdd 0 gndp g1p g2p ampp vop vavp irefp en 0 t4 t0 t0 t0 t0 doutp yelenv_core
XLP doutp 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2

.option method=trap
.tran 10p 1400n 0 50p

.control
set num_threads=1
echo "* vb amp ipair" > pair_tran.txt
foreach shift 0 -0.07 -0.14
  alterparam vbshift = $shift
  reset
  run
  let vbnow = v(vbp)[0]
  meas tran level0 avg i(vgp) from=100n to=200n
  meas tran level1 avg i(vgp) from=400n to=500n
  meas tran level2 avg i(vgp) from=700n to=800n
  meas tran level3 avg i(vgp) from=1000n to=1100n
  meas tran level4 avg i(vgp) from=1300n to=1400n
  echo "$&vbnow 0 $&level0" >> pair_tran.txt
  echo "$&vbnow 0.05 $&level1" >> pair_tran.txt
  echo "$&vbnow 0.2 $&level2" >> pair_tran.txt
  echo "$&vbnow 0.35 $&level3" >> pair_tran.txt
  echo "$&vbnow 0.5 $&level4" >> pair_tran.txt
end
.endc
.end

bias_op: reference current, VC and VCMY levels, VC impedance and swing
VDD vdd 0 {vdd}
XB vdd 0 vcmy vc vbp vbn twisq_bias

* reference copies, drains at mid-rail
VDP dp 0 0.9
XCP dp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VDN dn 0 0.9
XCN dn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squarer common-mode current into VC: 110 uA peak at 1 MHz, and an AC probe
IVC 0 vc dc 0 ac 1
ISIN 0 vc dc 0 sin(0 110u 1meg 2u)

.control
save v(vc) v(vcmy) i(vdp) i(vdn) i(vdd)
op
let iref_ua = 1e6 * abs(i(vdp))
let ivbn_ua = 1e6 * abs(i(vdn))
let idd_ua = -1e6 * i(vdd)
let vc_v = v(vc)
let vcmy_v = v(vcmy)
echo "iref_ua = $&iref_ua"
echo "ivbn_ua = $&ivbn_ua"
echo "bias_idd_ua = $&idd_ua"
echo "vc_v = $&vc_v"
echo "vcmy_v = $&vcmy_v"

ac dec 10 1k 100meg
meas ac zvc find vm(vc) at=5e6
echo "vc_z5mhz_ohm = $&zvc"

tran 2n 8u
meas tran vcmax max v(vc) from=4u to=8u
meas tran vcmin min v(vc) from=4u to=8u
echo "vc_max_v = $&vcmax"
echo "vc_min_v = $&vcmin"
.endc
.end

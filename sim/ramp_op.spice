twisq ramp: replica operating point, I_rep ratio and RAMP error current

* supplies, the bias on its own supply
VDD vdd 0 {vdd}
VOV vov 0 0.2
VDDB vddb 0 {vdd}
XBIAS vddb 0 vcmy vc vbp vbn twisq_bias

* ramp on the wide range, reset released, RAMP held by the bench
VSEL rsel 0 0
VRST rrst 0 0
VRAMP ramp 0 0.55
* 32 MHz clock for the switched-capacitor reference, 200 ps edges through 50 Ohm
VCK ck_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 15.425n 31.25n)
RCK ck_src ck 50
XDUT vdd 0 vov vbp rsel rrst vcmx vref ramp ck twisq_ramp
CW_RAMP ramp 0 20f
CW_VREF vref 0 20f
CW_VCMX vcmx 0 40f
IZX 0 vcmx dc 0 ac 1

* K of MA's twin, taken at MA's own bias
VGK gk 0 0.8
VDK dk 0 0.6
XMK dk gk 0 0 sky130_fd_pr__nfet_01v8 L=12 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* the squarer's 27 um input unit at MB's current density (I_rep over 4 x 7 um)
FQ 0 q VOV {27/28}
XMQ q q 0 0 sky130_fd_pr__nfet_01v8 L=12 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

.control
op
let irep = abs(i(vov))
let idd = abs(i(vdd))
let vlo = v(xdut.nb) - 0.025
let vhi = v(xdut.nb) + 0.025
let vstart = v(vref) + 0.001
let vend = v(vref) + 0.13
set irep = $&irep
set idd = $&idd
set vref0 = $&v(vref)
set vcmx0 = $&v(vcmx)
let vcmx_err_mv = 1000*(v(vcmx) - v(q))
set vcmx_err = $&vcmx_err_mv
set vna = $&v(xdut.xcore.na)
set vnb = $&v(xdut.nb)
set vlo = $&vlo
set vhi = $&vhi
set vstart = $&vstart
set vend = $&vend

* K from the slope of sqrt(I) at +-25 mV about MA's gate voltage
alter vdk dc = $vna
alter vgk dc = $vlo
op
set ilo = $&i(vdk)
alter vgk dc = $vhi
op
set ihi = $&i(vdk)

* wide current (four units) with RAMP at VREF + 1 mV and at the end of a full ramp (VREF + 130 mV),
* each averaged over the 2 us after the reference has settled
* The narrow range is left out here because the three steered units then move VREF, whose
* 5 us settling would show up as C_r current. The range bench measures that ratio.
alter vramp dc = $vstart
tran 2n 8u
meas tran istart_t avg i(vramp) from=6u to=8u
set istart = $&istart_t
alter vramp dc = $vend
tran 2n 8u
meas tran iend_t avg i(vramp) from=6u to=8u
set iend = $&iend_t

* VCMX output impedance
alter vramp dc = $vref0
ac dec 10 1k 10meg
meas ac zx1k find vm(vcmx) at=1k
meas ac zx1meg find vm(vcmx) at=1meg
set zx1k = $&zx1k
set zx1meg = $&zx1meg

let ka = ((sqrt(abs($ihi)) - sqrt(abs($ilo))) / 0.05)^2
let ratio = $irep / (ka * 0.2 * 0.2)
let errpct = ($istart - $iend) / $istart * 100
let irep_ua = $irep * 1e6
let ka_uav2 = ka * 1e6
let iwide_na = abs($istart) * 1e9
let unit_na = iwide_na / 4
let idd_ua = $idd * 1e6
echo "irep_ua = $&irep_ua"
echo "ka_uav2 = $&ka_uav2"
echo "irep_ratio = $&ratio"
echo "vref_v = $vref0"
echo "vcmx_v = $vcmx0"
echo "vcmx_err_mv = $vcmx_err"
echo "vna_v = $vna"
echo "vnb_v = $vnb"
echo "iwide_na = $&iwide_na"
echo "unit_na = $&unit_na"
echo "ramp_err_pct = $&errpct"
echo "idd_ua = $&idd_ua"
let zk = $zx1k / 1000
let zm = $zx1meg / 1000
echo "zcmx_1khz_kohm = $&zk"
echo "zcmx_1mhz_kohm = $&zm"
.endc
.end

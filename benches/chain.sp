Gain chain from mass charge to the quantizer
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/phases.spice
.include ../cells/chargeamp.spice
.include ../cells/lead.spice
.include ../cells/quantizer.spice
.include ../cells/core.spice
* A 1 TOhm shunt on every node lets the operating point converge with the phase generator,
* the charge amplifier and the lead's floating plates together. It leaks 1 pA at 1 V.
* Set chgtol to 1e-15 C so that the truncation-error control acts on femtofarad nodes. With the
* default the step stayed at its limit while the sense-phase latch flipped, and the run stopped there.
* Keep the Sparse solver, since KLU left 0.1 mV steps on the held lead inputs at ff_hot and moved b.
.options reltol=1e-4 method=gear rshunt=1e12 chgtol=1e-15
.param vdd=1.2 vddh=3.3

* supply, clock and enable
* Ramp VDD and VCM up from zero, because with EN low the lead's virtual grounds and Cb plates have no
* DC path but off switches, and the powered operating point failed at sf process and -40 C.
VDD vdd 0 pwl(0 0 50n {vdd})
VMC vdd vdd_core 0
VCLK clk_src 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLK clk_src clk 50
VEN en_src 0 pwl(0 0 100n 0 102n {vdd})
REN en_src en 50

* common-mode reference through its source resistance, on-chip decoupling
VCM vcm_src 0 pwl(0 0 50n 0.6)
RCM vcm_src vcm 1k
XDCM vcm 0 cap_cmim w=36u l=36u
XWVCM vcm 0 cparasitic c=40f

* bias, phases, charge amplifier and core
XBIAS vdd 0 en iamp ild iq id ok bias
XPHASES vdd 0 en clk id rst rst_n s1 s1_n s2 s2_n ld ld_n stb sns fw phases
XAMP vdd 0 en vcm iamp mass rst rst_n s1 s1_n s2 s2_n xp xn chargeamp
XCORE vdd_core 0 en vcm ild iq xp xn fw stb yp yn d d_n core

* wire loads as in the channel
XWXP xp 0 cparasitic c=8f
XWXN xn 0 cparasitic c=8f
XWMASS mass 0 cparasitic c=15f
XWRST rst 0 cparasitic c=20f
XWS1 s1 0 cparasitic c=20f
XWS2 s2 0 cparasitic c=20f
XWLD ld 0 cparasitic c=20f
XWSTB stb 0 cparasitic c=15f
XWSNS sns 0 cparasitic c=20f
XWFW fw 0 cparasitic c=20f
XWD d 0 cparasitic c=20f
XWDN d_n 0 cparasitic c=10f

* sensor: sense electrodes step with SNS, FBOT takes the force window
BSTOP stop_src 0 v=v(vcm)*v(sns)/{vdd}
BSBOT sbot_src 0 v=v(vcm)*(1 - v(sns)/{vdd})
BFBOT fbot_src 0 v=v(vcm) + 2.035*v(fw)/{vdd}
RSTOP stop_src stop 100
RSBOT sbot_src sbot 100
RFBOT fbot_src fbot 100
RFTOP vcm ftop 100
CSTOP stop 0 100f
CSBOT sbot 0 100f
CFBOT fbot 0 100f
CFTOP ftop 0 100f
CMT sensor stop 112.3f
CMB sensor sbot 112.3f
CMFT sensor ftop 10.17f
CMFB sensor fbot 10.17f
RMASS sensor mass 500
CPAD mass 0 100f

* known charge: a MIM from a source that steps with the sense electrodes,
* by an amount that changes once a period while SNS is low
VQAMP qamp 0 pwl(0 0
+ 8.1u 0 8.102u 8m 9.1u 8m 9.102u 0 11.1u 0 11.102u -8m 12.1u -8m 12.102u 0
+ 13.1u 0 13.102u 4m 14.1u 4m 14.102u 8m 15.1u 8m 15.102u -4m 16.1u -4m 16.102u 0
+ 18.1u 0 18.102u 16m 19.1u 16m 19.102u 0)
BQ q_src 0 v=v(qamp)*v(sns)/{vdd}
VQM q_src q_meter 0
RQ q_meter q 100
XCQ q mass cap_cmim w=1.14u l=1.14u

* charge meter: 1 V on qint for each fC through VQM
FQ 0 qint VQM 1
CQINT qint 0 1f

* charge step as the reset opens, for the clamped settling
VRAMP ramp 0 pwl(0 0 19.1u 0 19.102u 16m 20.1u 16m 20.102u 0)
BR r_src 0 v=v(ramp)*(1 - v(rst)/{vdd})
RR r_src r 100
XCR r mass cap_cmim w=1.14u l=1.14u

.control
set num_threads=1
save v(clk) v(rst) v(s1) v(s2) v(sns) v(stb) v(fw) v(xamp.outp) v(xamp.outn) v(xp) v(xn) v(yp) v(yn) v(d) v(d_n) v(qamp) v(ramp) i(vmc) v(qint)
tran 0.5n 21u 5u
echo "chain: transient done, writing the waveforms"
wrdata chain_waves.txt v(clk) v(rst) v(s1) v(s2) v(sns) v(stb) v(fw) v(xamp.outp) v(xamp.outn) v(xp) v(xn) v(yp) v(yn) v(d) v(d_n) v(qamp) v(ramp) i(vmc) v(qint)
.endc
.end

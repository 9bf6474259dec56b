omegaxl charge amplifier reset residue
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
.param vdd=1.2 vddh=3.3
* Set chgtol to 1e-15 C so that the truncation-error control acts on the phase generator's femtofarad
* nodes. With the default the run stopped at the D_S edge at ff, 85 C and 1.08 V.
.options reltol=1e-4 method=gear chgtol=1e-15

* One front end: sensor, amplifier, CDS and core. The charge step lands on the mass as
* the reset opens, where the reset noise of the mass node is sampled.
.subckt channel VDD VCM IAMP ILD IQ EN RST RST_N S1 S1_N S2 S2_N FW STB step=0

* sensor, sense electrodes switched at D_S, a force pulse on FBOT
VSTOP STOP_SOURCE 0 pulse(0 0.6 285n 2n 2n 498n 1u)
VSBOT SBOT_SOURCE 0 pulse(0.6 0 285n 2n 2n 498n 1u)
VFBOT FBOT_SOURCE 0 pulse(0.6 2.635 530n 2n 2n 498n 1u)
RSTOP STOP_SOURCE STOP 100
RSBOT SBOT_SOURCE SBOT 100
RFBOT FBOT_SOURCE FBOT 100
RFTOP VCM FTOP 100
CSTOP STOP 0 100f
CSBOT SBOT 0 100f
CFBOT FBOT 0 100f
CFTOP FTOP 0 100f
CMT SENSOR STOP 112.3f
CMB SENSOR SBOT 112.3f
CMFT SENSOR FTOP 10.17f
CMFB SENSOR FBOT 10.17f
RMASS SENSOR MASS 500
CPAD MASS 0 100f

* charge step, gated by the real reset from the third period on
BSTEP STEP_RAW 0 v={step}*(time > 2.9u ? 1 : 0)*(v(RST) < {vdd/2} ? 1 : 0)
RSTEP STEP_RAW STEP_SOURCE 1k
CSTEPF STEP_SOURCE 0 1p
XCSTEP STEP_SOURCE MASS cap_cmim w=2.5u l=2.5u

XAMP VDD 0 EN VCM IAMP MASS RST RST_N S1 S1_N S2 S2_N XP XN chargeamp
XCORE VDD 0 EN VCM ILD IQ XP XN FW STB YP YN D D_N core
.ends channel

* supplies, clock and enable
* Ramp VDD and VCM up from zero, because with EN low the lead's Cb plates have no DC path but the
* leakage of one off switch each, and the powered operating point failed at ss, 85 C and at ff, -40 C.
VDD vdd 0 pwl(0 0 100n {vdd})
VCLK clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLK clk_source clk 50
VENS en_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
REN en_source en 50
VCMS vcm_source 0 pwl(0 0 100n 0.6)
RCM vcm_source vcm 1k

* bias and the real phase generator, one bias block for each front end
XBIAS vdd 0 en iamp ild iq id ok bias
XBIASREF vdd 0 en iamp_ref ild_ref iq_ref id_ref ok_ref bias
XPHASES vdd 0 en clk id rst rst_n s1 s1_n s2 s2_n ld ld_n stb sns fw phases
XWSNS sns 0 cparasitic c=20f
XWLD ld 0 cparasitic c=20f
XWLDN ld_n 0 cparasitic c=20f
XWID id_ref 0 cparasitic c=5f

XSTEP vdd vcm iamp ild iq en rst rst_n s1 s1_n s2 s2_n fw stb channel step=30m
XREF vdd vcm iamp_ref ild_ref iq_ref en rst rst_n s1 s1_n s2 s2_n fw stb channel step=0

.control
set num_threads=1
save v(vdd) v(rst) v(s1) v(s2) v(xstep.xamp.outp) v(xstep.xamp.outn) v(xref.xamp.outp) v(xref.xamp.outn)
tran 0.5n 3.6u

* sample times of the third period from the real phases
let reset = v(rst) - 0.5*v(vdd)
let clamp = v(s1) - 0.5*v(vdd)
let connect = v(s2) - 0.5*v(vdd)
meas tran t_open when reset=0 fall=1 from=2.95u
meas tran t_first when clamp=0 fall=1 from=3.0u
meas tran t_second when connect=0 fall=1 from=3.0u

* response to the charge alone, at the first sample and at the second
let response = v(xstep.xamp.outp)-v(xstep.xamp.outn)-v(xref.xamp.outp)+v(xref.xamp.outn)
meas tran first find response at=$&t_first
meas tran settled find response at=$&t_second

* A dead amplifier settles to nothing at once. The crossing fails unless the response reaches
* a third of the ideal 30 mV * 9.8 fF / 2.15 fF, and the figure depends on it so that the run is voided.
meas tran alive when response=47m rise=1 from=$&t_open
let residue_pct = 100*abs((settled-first)/settled)*(alive/alive)
let response_mv = 1000*settled
let open_to_first_ns = (t_first - t_open)*1e9
print residue_pct response_mv open_to_first_ns
.endc
.end

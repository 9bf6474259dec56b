* omegaxl wake-up from EN rising
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.spice
.include cells/phases.spice
.include cells/chargeamp.spice
.include cells/lead.spice
.include cells/quantizer.spice
.include cells/drivers.spice
.include cells/core.spice
.include cells/omegaxl.spice
.include build/sequencer.spice
.include benches/top_bench.spice
.param vdd=1.2 vddh=3.3
* ngspice's default chgtol leaves the femtofarad nodes of the phase generator without
* truncation-error control, and the run stopped at their edges. With a 2 ns largest step the
* run still stopped at the D_S edge at -40 C and 1.32 V, so the step is held to 1 ns. With
* chgtol 1e-15 C the run then stopped at VCM at 7.1 us at ss_cold, so the deck takes the channel
* bench's rerun settings.
.options reltol=1e-4 method=gear klu chgtol=1e-16 trtol=2

* supplies from zero, clock, enable at 1 us
vsupply vdd_source 0 pwl(0 0 200n {vdd})
vhigh vddh_source 0 pwl(0 0 200n {vddh})
vclk clk_source 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
vacc acc 0 0
vfn fn 0 0
xbench vdd_source vddh_source clk_source en_source acc fn dout ready top_bench

.tran 2n 20u 0 1n
.save v(ready) v(xbench.clk) v(xbench.xdut.s1) v(xbench.xdut.xamp.outp) v(xbench.xdut.xamp.outn) @n.xbench.xdut.xbias.xmiamp.nsg13_hv_nmos[ids]
.control
run
let cm = (v(xbench.xdut.xamp.outp) + v(xbench.xdut.xamp.outn)) / 2
let ibias = @n.xbench.xdut.xbias.xmiamp.nsg13_hv_nmos[ids]
meas tran t_ready when v(ready)=0.6 rise=1
* the common mode at the first CDS sample after ready and near the end, the bias at ready
meas tran t_sample when v(xbench.xdut.s1)=0.6 fall=1 from=$&t_ready
meas tran cm_ready find cm at=$&t_sample
meas tran t_last when v(xbench.xdut.s1)=0.6 fall=1 from=18.5u
meas tran cm_settled find cm at=$&t_last
meas tran i_ready find ibias at=$&t_ready
meas tran i_settled avg ibias from=18u to=20u
let ready_us = (t_ready - 1.002u) * 1e6
let bias_error_pct = 100 * abs(i_ready - i_settled) / i_settled
let cm_error_mv = 1000 * abs(cm_ready - cm_settled)
print ready_us bias_error_pct cm_error_mv
.endc
.end

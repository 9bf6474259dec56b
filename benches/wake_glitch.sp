* omegaxl wake-up after a short EN low pulse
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
* truncation-error control, and the run stopped at their edges.
.options reltol=1e-4 method=gear klu chgtol=1e-15

* supplies from zero, clock, enable at 1 us
vsupply vdd_source 0 pwl(0 0 200n {vdd})
vhigh vddh_source 0 pwl(0 0 200n {vddh})
vclk clk_source 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd} 12.3u {vdd} 12.302u 0 12.312u 0 12.314u {vdd})
vacc acc 0 0
vfn fn 0 0
xbench vdd_source vddh_source clk_source en_source acc fn dout ready top_bench

.tran 2n 25u 0 2n
.save v(ready) v(xbench.xdut.xamp.outp) v(xbench.xdut.xamp.outn) @n.xbench.xdut.xbias.xmiamp.nsg13_hv_nmos[ids]
.control
run
let ibias = @n.xbench.xdut.xbias.xmiamp.nsg13_hv_nmos[ids]
* ready must fall with the pulse and rise again
meas tran t_drop when v(ready)=0.6 fall=1 from=12u
meas tran t_again when v(ready)=0.6 rise=1 from=12.3u
meas tran i_again find ibias at=$&t_again
meas tran i_settled avg ibias from=23u to=25u
let restart_us = (t_again - 12.302u) * 1e6
let bias_error_pct = 100 * abs(i_again - i_settled) / i_settled
print restart_us bias_error_pct
.endc
.end

* omegaxl power-down current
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
.options reltol=1e-4 method=gear

* supplies from zero and a running clock, EN held low
vsupply vdd_source 0 pwl(0 0 200n {vdd})
vhigh vddh_source 0 pwl(0 0 200n {vddh})
vclk clk_source 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
ven en_source 0 0
vacc acc 0 0
vfn fn 0 0
xbench vdd_source vddh_source clk_source en_source acc fn dout ready top_bench

* take the current from a transient, since latches may sit anywhere in an operating point
.tran 2n 12u 0 2n
.control
run
meas tran i_low avg i(vsupply) from=6u to=12u
meas tran i_high avg i(vhigh) from=6u to=12u
let current_ua = 1e6 * (abs(i_low) + abs(i_high))
print current_ua
.endc
.end

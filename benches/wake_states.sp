* omegaxl wake-up from defined CMFB states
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
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
vacc acc 0 0
vfn fn 0 0
xbench vdd_source vddh_source clk_source en_source acc fn dout ready top_bench

* CMFB capacitors and the common-mode control node start at a defined level
.param level=0
.ic v(xbench.xdut.xamp.cmc)={level*vdd} v(xbench.xdut.xamp.xcmfb.topp)={level*vdd} v(xbench.xdut.xamp.xcmfb.topn)={level*vdd} v(xbench.xdut.xamp.xcmfb.bottom)={level*vdd}

.tran 2n 15.5u 0 2n
.save v(ready) v(xbench.clk) v(xbench.xdut.amp_en) v(xbench.xdut.s1) v(xbench.xdut.xamp.outp) v(xbench.xdut.xamp.outn)
.control
* each start state in turn, the common mode at the first CDS sample of every period from AMP_EN to READY
foreach state 0 1
  if $state = 1
    alterparam level=1
    reset
  end
  run
  let cm = (v(xbench.xdut.xamp.outp) + v(xbench.xdut.xamp.outn)) / 2
  meas tran t_amp when v(xbench.xdut.amp_en)=0.6 rise=1
  meas tran t_ready when v(ready)=0.6 rise=1
  meas tran t_last when v(xbench.xdut.s1)=0.6 fall=1 from=14u
  meas tran cm_settled find cm at=$&t_last
  let edge = t_amp
  while edge < t_ready
    meas tran next_edge when v(xbench.clk)=0.6 rise=1 from=$&edge
    meas tran t_sample when v(xbench.xdut.s1)=0.6 fall=1 from=$&next_edge
    meas tran cm_edge find cm at=$&t_sample
    let cm_edge_mv = 1000 * (cm_edge - cm_settled)
    print cm_edge_mv
    let edge = next_edge + 10n
  end
  let cm_error_mv = 1000 * abs(cm_edge - cm_settled)
  print cm_error_mv
end
.endc
.end

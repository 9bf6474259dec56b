* omegaxl bias start-up from a supply ramp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/bias.spice

.param vdd=1.2 vddh=3.3
.options reltol=1e-4 method=gear

* supply ramp of 1 us with EN high, then EN low from 30 to 35 us
VDD vdd 0 pwl(0 0 1u {vdd})
VEN en_source 0 pwl(0 0 1u {vdd} 30u {vdd} 30.002u 0 35u 0 35.002u {vdd})
REN en_source en 1k

XDUT vdd 0 en iamp ild iq id ok bias

* receiving diodes with ammeters
VMAMP iamp amp 0
VMLD ild ld 0
VMQ iq q 0
VMD id d 0
XLAMP amp amp vdd vdd sg13_lv_pmos w=4u l=1u m=4
XLLD ld ld vdd vdd sg13_lv_pmos w=4u l=1u m=2
XLQ q q vdd vdd sg13_lv_pmos w=4u l=1u m=2
XLD d d vdd vdd sg13_lv_pmos w=4u l=1u

* OK into the sequencer's clear gate, as in the top level
XCLEAR clear_n en ok vdd 0 sg13g2_and2_1

.control
set num_threads=1
save i(VMAMP) i(VMLD) i(VMQ) i(VMD) v(ok) v(vdd)
tran 10n 50u uic

* settled currents before EN falls
let iamp = -i(VMAMP)
let ild = -i(VMLD)
let iq = -i(VMQ)
let id = -i(VMD)
meas tran iamp_end find iamp at=29.9u
meas tran ild_end find ild at=29.9u
meas tran iq_end find iq at=29.9u
meas tran id_end find id at=29.9u

* worst relative error of the four outputs
let e1 = abs(iamp/iamp_end - 1)
let e2 = abs(ild/ild_end - 1)
let e3 = abs(iq/iq_end - 1)
let e4 = abs(id/id_end - 1)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let err = (e12 + e34 + abs(e12 - e34))/2
meas tran t_settle when err=0.02 fall=last to=30u

* OK once settled
meas tran vdd_end find v(vdd) at=29.9u
meas tran ok_end find v(ok) at=29.9u

* OK from EN rising onto the zero-current state until ID passes a quarter of its settled value
let en_rise = 35.002u
let id_quarter = 0.25*id_end
let ok_half = 0.5*vdd_end
meas tran t_quarter when id=$&id_quarter rise=1 from=$&en_rise
meas tran ok_early max v(ok) from=$&en_rise to=$&t_quarter
meas tran t_ok when v(ok)=$&ok_half rise=1 from=$&en_rise

* time from the start of the ramp, levels as a share of VDD
let settle_us = t_settle*1e6
let ok_pct = 100*ok_end/vdd_end
let ok_early_pct = 100*ok_early/vdd_end
let ok_delay_us = (t_ok - en_rise)*1e6
let iamp_ua = iamp_end*1e6
let ild_ua = ild_end*1e6
let iq_ua = iq_end*1e6
let id_ua = id_end*1e6
print settle_us ok_pct ok_early_pct ok_delay_us iamp_ua ild_ua iq_ua id_ua
.endc
.end

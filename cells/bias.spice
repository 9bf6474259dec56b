* omegaxl bias
.subckt bias VDD VSS EN IAMP ILD IQ ID OK

* enable inverter
XMPEN ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMNEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier core
XMP3 NG PG VDD VDD sg13_lv_pmos w=4u l=2u      ; long L for mirror accuracy against VDD
XMP4 PG PG VDD VDD sg13_lv_pmos w=4u l=2u      ; matched to XMP3
XMN1 NG NG VSS VSS sg13_hv_nmos w=8u l=4u      ; unit device, HV for low leakage when off, long L so the sinks track over 0.3 V to VDD
XMN2 PG NG NR VSS sg13_hv_nmos w=8u l=4u m=8  ; eight units, ln(8) sets the PTAT drop on the resistor
XR1 NR VSS VSS rppd w=0.5u l=171u              ; sets about 1 uA a branch

* start-up
XMPS SX ENB VDD VDD sg13_lv_pmos w=0.15u l=20u ; weak pull-up, about 50 nA while running
XMNS1 SX NG VSS VSS sg13_hv_nmos w=8u l=4u      ; one unit of the core current overrides the pull-up
XMNS2 PG SX VSS VSS sg13_lv_nmos w=0.3u l=1u    ; kicks the PMOS gate down from the zero-current state

* power-down switches
XMPD1 PG EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMND1 NG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMND2 SX ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output sinks
XMIAMP IAMP NG VSS VSS sg13_hv_nmos w=8u l=4u m=4 ; four units, 4 uA
XMILD ILD NG VSS VSS sg13_hv_nmos w=8u l=4u m=2   ; two units, 2 uA
XMIQ IQ NG VSS VSS sg13_hv_nmos w=8u l=4u m=2     ; two units, 2 uA
XMID ID NG VSS VSS sg13_hv_nmos w=8u l=4u     ; one unit, 1 uA

* current level detector
* The pull-up is a half copy of the core's own PMOS current, so the threshold tracks the bias
* over supply, temperature and process. While the start-up kick holds PG low the copy wins.
XMNOK OKX NG VSS VSS sg13_hv_nmos w=8u l=4u       ; one unit of the core current
XMPOK OKX PG VDD VDD sg13_lv_pmos w=2u l=2u      ; half of XMP4, OK above half the current
XMPOK2 OKX EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OK low while EN is low
XMPA1 OKM OKX VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPA2 OK ENB OKM VDD sg13_lv_pmos w=1u l=0.13u
XMNA1 OK OKX VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNA2 OK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bias

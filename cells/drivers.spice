* omegaxl electrode drivers
.subckt drivers VDD VSS VDDH VCM VFB EN SNS FW BIT STOP SBOT FTOP FBOT

* input inverters
XMPSI sns_n SNS VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; twice the NMOS for equal edges
XMNSI sns_n SNS VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum gate
XMPFI fw_n FW VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; twice the NMOS for equal edges
XMNFI fw_n FW VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum gate
XMPBI bit_n BIT VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; twice the NMOS for equal edges
XMNBI bit_n BIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum gate

* drive rail, one PMOS drop below VDDH
* Every gate in the drivers swings between VSS and this rail, which stays below 2.96 V at
* VDDH = 3.6 V, so the latch undershoot still leaves every HV device under 3.3 V. The rail
* needs its bleed, because with leakage alone it would creep up to VDDH.
XMRD drive_rail drive_rail VDDH VDDH sg13_hv_pmos w=1u l=1u  ; 0.5 V drop at ff_hot leaves room for latch undershoot
XMRB drive_rail drive_rail VSS VSS sg13_hv_nmos w=0.15u l=200u  ; 0.2 to 0.33 uA bleed, sets the drop
XCRD drive_rail VSS cap_cmim w=26u l=26u  ; 1 pF holds the rail through the latch edges
XWRD drive_rail VSS cparasitic c=10f

* park command, high while EN is low or VDD is missing
XMPPU park_weak VDD drive_rail drive_rail sg13_hv_pmos w=0.15u l=20u  ; weak, and strong once VDD is gone
XMNPD park_weak EN VSS VSS sg13_hv_nmos w=1u l=0.6u  ; wins at 1.08 V of gate drive
XMPEH enable_high park_weak drive_rail drive_rail sg13_hv_pmos w=0.15u l=2u  ; long, limits the crowbar on the slow park_weak edge
XMNEH enable_high park_weak VSS VSS sg13_hv_nmos w=0.15u l=4u
XMPPK park enable_high drive_rail drive_rail sg13_hv_pmos w=1u l=0.5u  ; drives the park switches
XMNPK park enable_high VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XWPK park VSS cparasitic c=10f

* gated VCM, pulled to VSS while parked
XMGC vcm_gated enable_high VCM VSS sg13_hv_nmos w=8u l=0.6u  ; shared by the four VCM switches
XMGD vcm_gated park VSS VSS sg13_hv_nmos w=1u l=0.6u  ; parks all four electrodes through their VCM switches
XWGC vcm_gated VSS cparasitic c=15f

* sense level shifter, one latch serves both sense electrodes
XMPSL sense_low sense_high drive_rail drive_rail sg13_hv_pmos w=0.6u l=1u  ; weak against the input NMOS at ss_cold
XMPSH sense_high sense_low drive_rail drive_rail sg13_hv_pmos w=0.6u l=1u
XMNSL sense_low SNS VSS VSS sg13_hv_nmos w=2u l=0.6u  ; minimum HV length, 1.08 V of gate drive
XMNSH sense_high sns_n VSS VSS sg13_hv_nmos w=2u l=0.6u

* sense switches
XMSTC STOP sense_high vcm_gated VSS sg13_hv_nmos w=2u l=0.6u  ; settles 210 fF well inside 10 ns
XMSTL STOP sense_low VSS VSS sg13_hv_nmos w=1u l=0.6u  ; 0.6 V more drive than the VCM switch
XMSBC SBOT sense_low vcm_gated VSS sg13_hv_nmos w=2u l=0.6u
XMSBL SBOT sense_high VSS VSS sg13_hv_nmos w=1u l=0.6u
XWSH sense_high VSS cparasitic c=5f
XWSL sense_low VSS cparasitic c=5f

* force level shifters, the active node rises while FW and the selecting bit are high
XMNFW force_foot FW force_enable VSS sg13_hv_nmos w=6u l=0.6u  ; shared by both set stacks
XMNFE force_enable enable_high VSS VSS sg13_hv_nmos w=6u l=0.6u  ; blocks the set stacks while parked
XMPTA ftop_active ftop_idle drive_rail drive_rail sg13_hv_pmos w=0.4u l=1u  ; weak against the series stack
XMPTI ftop_idle ftop_active drive_rail drive_rail sg13_hv_pmos w=0.4u l=1u
XMNTS ftop_idle bit_n force_foot VSS sg13_hv_nmos w=3u l=0.6u  ; series pair, twice the single input
XMNTW ftop_active fw_n VSS VSS sg13_hv_nmos w=1.5u l=0.6u
XMNTB ftop_active BIT VSS VSS sg13_hv_nmos w=1.5u l=0.6u
XMNTP ftop_active park VSS VSS sg13_hv_nmos w=0.3u l=0.6u  ; holds the latch idle without VDD
XMPBA fbot_active fbot_idle drive_rail drive_rail sg13_hv_pmos w=0.4u l=1u
XMPBI fbot_idle fbot_active drive_rail drive_rail sg13_hv_pmos w=0.4u l=1u
XMNBS fbot_idle BIT force_foot VSS sg13_hv_nmos w=3u l=0.6u
XMNBW fbot_active fw_n VSS VSS sg13_hv_nmos w=1.5u l=0.6u
XMNBB fbot_active bit_n VSS VSS sg13_hv_nmos w=1.5u l=0.6u
XMNBP fbot_active park VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* VFB switch gates
* The latch pulls its falling node down before the other node rises, so the VCM switch
* (on the idle node) opens before the VFB switch closes, and the VFB switch (through the
* fast inverter) opens before the weak latch PMOS raises the idle node again.
XMPTG ftop_gate ftop_active drive_rail drive_rail sg13_hv_pmos w=2u l=0.5u  ; fast release of the VFB switch
XMNTG ftop_gate ftop_active VSS VSS sg13_hv_nmos w=1u l=0.6u
XMPBG fbot_gate fbot_active drive_rail drive_rail sg13_hv_pmos w=2u l=0.5u
XMNBG fbot_gate fbot_active VSS VSS sg13_hv_nmos w=1u l=0.6u

* force switches, PMOS wells on VFB so that VFB at 0 V stresses nothing
* At ss_cold the rail sits about 0.5 V below VFB, which still holds an open VFB switch
* near 1 nA.
XMFTF FTOP ftop_gate VFB VFB sg13_hv_pmos w=8u l=0.5u  ; HV PMOS is weak, four times the NMOS width
XMFTC FTOP ftop_idle vcm_gated VSS sg13_hv_nmos w=2u l=0.6u
XMFBF FBOT fbot_gate VFB VFB sg13_hv_pmos w=8u l=0.5u
XMFBC FBOT fbot_idle vcm_gated VSS sg13_hv_nmos w=2u l=0.6u
XWTI ftop_idle VSS cparasitic c=5f
XWTG ftop_gate VSS cparasitic c=5f
XWBI fbot_idle VSS cparasitic c=5f
XWBG fbot_gate VSS cparasitic c=5f
.ends drivers

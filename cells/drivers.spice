* omegaxl electrode drivers
.subckt drivers VDD VSS VDDH VCM VFB EN SNS FW BIT STOP SBOT FTOP FBOT

* input inverters
* SNS and BIT each see one small inverter, so the wide latch inputs do not load the phase
* generator or the quantizer.
XMPSI sns_n SNS VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; twice the NMOS for equal edges
XMNSI sns_n SNS VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; drives one 4 um latch input and the buffer
XMPSB sns_buffered sns_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; twice the NMOS for equal edges
XMNSB sns_buffered sns_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; drives one 4 um latch input
XMPFI fw_n FW VDD VDD sg13_lv_pmos w=2.4u l=0.13u  ; twice the NMOS for equal edges
XMNFI fw_n FW VSS VSS sg13_lv_nmos w=1.2u l=0.13u  ; drives both 4 um resets, sets the FW fall delay
XMPDI bit_n BIT VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; twice the NMOS for equal edges
XMNDI bit_n BIT VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; BIT settles 15 ns before FW
XMPDB bit_buffered bit_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; twice the NMOS for equal edges
XMNDB bit_buffered bit_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; as the first inverter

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
XMNEH enable_high park_weak VSS VSS sg13_hv_nmos w=0.15u l=4u  ; long, as the PMOS
XMPPK park enable_high drive_rail drive_rail sg13_hv_pmos w=1u l=0.5u  ; drives the park switches
XMNPK park enable_high VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; releases the park switches at enable
XWPK park VSS cparasitic c=10f

* gated VCM, pulled to VSS while parked
XMGC vcm_gated enable_high VCM VSS sg13_hv_nmos w=32u l=0.6u  ; in series with every VCM switch, a sixth of a 5 um switch
XMGD vcm_gated park VSS VSS sg13_hv_nmos w=1u l=0.6u  ; parks all four electrodes through their VCM switches
XWGC vcm_gated VSS cparasitic c=15f

* sense level shifter, one latch serves both sense electrodes
XMPSL sense_low sense_high drive_rail drive_rail sg13_hv_pmos w=0.6u l=0.5u  ; short for speed, loses to the input NMOS at sf_cold
XMPSH sense_high sense_low drive_rail drive_rail sg13_hv_pmos w=0.6u l=0.5u  ; as XMPSL
XMNSL sense_low sns_buffered VSS VSS sg13_hv_nmos w=4u l=0.6u  ; 6 um put 3.25 V across a latch PMOS at ff_hot
XMNSH sense_high sns_n VSS VSS sg13_hv_nmos w=4u l=0.6u  ; as XMNSL

* sense switches
XMSTC STOP sense_high vcm_gated VSS sg13_hv_nmos w=3u l=0.6u  ; closes early, VCM recovery takes the rest of the 10 ns
XMSTL STOP sense_low VSS VSS sg13_hv_nmos w=1u l=0.6u  ; 0.6 V more drive than the VCM switch
XMSBC SBOT sense_low vcm_gated VSS sg13_hv_nmos w=3u l=0.6u  ; as XMSTC
XMSBL SBOT sense_high VSS VSS sg13_hv_nmos w=1u l=0.6u  ; as XMSTL
XWSH sense_high VSS cparasitic c=5f
XWSL sense_low VSS cparasitic c=5f

* force level shifters, the active node rises while FW and the selecting bit are high
XMNFW force_foot FW force_enable VSS sg13_hv_nmos w=8u l=0.6u  ; shared by both set stacks, the FW load the phase generator is built for
XMNFE force_enable enable_high VSS VSS sg13_hv_nmos w=12u l=0.6u  ; blocks the set stacks while parked, full gate drive
XMPTA ftop_active ftop_idle drive_rail drive_rail sg13_hv_pmos w=0.4u l=1u  ; weak, so the reset wins fast and FTOP rises as late as it falls
XMPTI ftop_idle ftop_delayed drive_rail drive_rail sg13_hv_pmos w=0.5u l=0.5u  ; closes the VCM switch, loses to the set stack at sf_cold
XMNTS ftop_idle bit_n force_foot VSS sg13_hv_nmos w=6u l=0.6u  ; set stack against XMPTI
XMNTW ftop_active fw_n VSS VSS sg13_hv_nmos w=4u l=0.6u  ; starts the FW fall path
XMNTB ftop_active bit_buffered VSS VSS sg13_hv_nmos w=3u l=0.6u  ; resets against the weak XMPTA
XMNTP ftop_active park VSS VSS sg13_hv_nmos w=0.3u l=0.6u  ; holds the latch idle without VDD
XMPBA fbot_active fbot_idle drive_rail drive_rail sg13_hv_pmos w=0.4u l=1u  ; as XMPTA
XMPBI fbot_idle fbot_delayed drive_rail drive_rail sg13_hv_pmos w=0.5u l=0.5u  ; as XMPTI
XMNBS fbot_idle bit_buffered force_foot VSS sg13_hv_nmos w=6u l=0.6u  ; as XMNTS
XMNBW fbot_active fw_n VSS VSS sg13_hv_nmos w=4u l=0.6u  ; as XMNTW
XMNBB fbot_active bit_n VSS VSS sg13_hv_nmos w=3u l=0.6u  ; as XMNTB
XMNBP fbot_active park VSS VSS sg13_hv_nmos w=0.3u l=0.6u  ; as XMNTP

* VFB switch gates and the delayed idle pull-up
* The idle node's pull-up is gated from the VFB switch gate through a slow inverter, so the
* VCM switch closes only after the VFB switch has opened, at any strength of the pull-up.
* The latch pulls the idle node down before the active node rises, so the VCM switch opens
* before the VFB switch closes.
XMPTG ftop_gate ftop_active drive_rail drive_rail sg13_hv_pmos w=2u l=0.5u  ; fast release of the VFB switch
XMNTG ftop_gate ftop_active VSS VSS sg13_hv_nmos w=1u l=0.6u  ; closes the VFB switch within the FW delay budget
XMPTD ftop_delayed ftop_gate drive_rail drive_rail sg13_hv_pmos w=0.6u l=0.5u  ; turns XMPTI off soon after the VFB switch closes
XMNTD ftop_delayed ftop_gate VSS VSS sg13_hv_nmos w=0.3u l=2u  ; long, sets the break-before-make gap at ff_cold
XMPBG fbot_gate fbot_active drive_rail drive_rail sg13_hv_pmos w=2u l=0.5u  ; as XMPTG
XMNBG fbot_gate fbot_active VSS VSS sg13_hv_nmos w=1u l=0.6u  ; as XMNTG
XMPBD fbot_delayed fbot_gate drive_rail drive_rail sg13_hv_pmos w=0.6u l=0.5u  ; as XMPTD
XMNBD fbot_delayed fbot_gate VSS VSS sg13_hv_nmos w=0.3u l=2u  ; as XMNTD

* force switches, PMOS wells on VFB so that VFB at 0 V stresses nothing
* At ss_cold the rail sits about 0.5 V below VFB, which still holds an open VFB switch
* near 1 nA.
XMFTF FTOP ftop_gate VFB VFB sg13_hv_pmos w=8u l=0.5u  ; HV PMOS is weak, 8 um leaves FTOP rise with room
XMFTC FTOP ftop_idle vcm_gated VSS sg13_hv_nmos w=5u l=0.6u  ; 2 V step onto VCM, wider loads the idle node more than it gains
XMFBF FBOT fbot_gate VFB VFB sg13_hv_pmos w=8u l=0.5u  ; as XMFTF
XMFBC FBOT fbot_idle vcm_gated VSS sg13_hv_nmos w=5u l=0.6u  ; as XMFTC
XWTI ftop_idle VSS cparasitic c=5f
XWTG ftop_gate VSS cparasitic c=5f
XWTD ftop_delayed VSS cparasitic c=2f
XWBI fbot_idle VSS cparasitic c=5f
XWBG fbot_gate VSS cparasitic c=5f
XWBD fbot_delayed VSS cparasitic c=2f
.ends drivers

* omegaxl phase generator

* gates
.subckt phases_inv A Y VDD VSS pw=0.3u pl=0.13u nw=0.15u nl=0.13u
XP Y A VDD VDD sg13_lv_pmos w={pw} l={pl}   ; twice the NMOS unless the instance sets an edge
XN Y A VSS VSS sg13_lv_nmos w={nw} l={nl}   ; minimum width
.ends phases_inv

.subckt phases_nand2 A B Y VDD VSS pw=0.3u pl=0.13u nw=0.3u nl=0.13u
XPA Y A VDD VDD sg13_lv_pmos w={pw} l={pl}   ; parallel, one inverter PMOS each
XPB Y B VDD VDD sg13_lv_pmos w={pw} l={pl}   ; same
XNA Y A M VSS sg13_lv_nmos w={nw} l={nl}     ; series pair, twice the inverter NMOS
XNB M B VSS VSS sg13_lv_nmos w={nw} l={nl}   ; same
.ends phases_nand2

.subckt phases_nand3 A B C Y VDD VSS pw=0.3u pl=0.13u nw=0.45u nl=0.13u
XPA Y A VDD VDD sg13_lv_pmos w={pw} l={pl}   ; parallel, one inverter PMOS each
XPB Y B VDD VDD sg13_lv_pmos w={pw} l={pl}   ; same
XPC Y C VDD VDD sg13_lv_pmos w={pw} l={pl}   ; same
XNA Y A M1 VSS sg13_lv_nmos w={nw} l={nl}    ; series of three, three times the inverter NMOS
XNB M1 B M2 VSS sg13_lv_nmos w={nw} l={nl}   ; same
XNC M2 C VSS VSS sg13_lv_nmos w={nw} l={nl}  ; same
.ends phases_nand3

.subckt phases_nor3 A B C Y VDD VSS pw=0.9u pl=0.13u nw=0.15u nl=0.13u
XPA M1 A VDD VDD sg13_lv_pmos w={pw} l={pl}  ; series of three, three times the inverter PMOS
XPB M2 B M1 VDD sg13_lv_pmos w={pw} l={pl}   ; same
XPC Y C M2 VDD sg13_lv_pmos w={pw} l={pl}    ; same
XNA Y A VSS VSS sg13_lv_nmos w={nw} l={nl}   ; parallel, minimum width
XNB Y B VSS VSS sg13_lv_nmos w={nw} l={nl}   ; same
XNC Y C VSS VSS sg13_lv_nmos w={nw} l={nl}   ; same
.ends phases_nor3

.subckt phases_nor2 A B Y VDD VSS pw=0.6u pl=0.13u nw=0.15u nl=0.13u
XPA M A VDD VDD sg13_lv_pmos w={pw} l={pl}   ; series pair, four times the NMOS
XPB Y B M VDD sg13_lv_pmos w={pw} l={pl}     ; same
XNA Y A VSS VSS sg13_lv_nmos w={nw} l={nl}   ; parallel, minimum width
XNB Y B VSS VSS sg13_lv_nmos w={nw} l={nl}   ; same
.ends phases_nor2

* ramp comparator, OUT high while P is above N
* The sink on OUT takes half the tail, so OUT swings from rail to rail and slews alike both ways.
.subckt phases_cmp P N OUT VBN E VDD VSS tw=1u sw=0.5u iw=1u il=0.5u
XT TAIL VBN VSS VSS sg13_lv_nmos w={tw} l=4u    ; 1 uA a micron of width, as the bias diode
XIP D P TAIL VSS sg13_lv_nmos w={iw} l={il}     ; small gates for speed unless the instance asks for matching
XIN E N TAIL VSS sg13_lv_nmos w={iw} l={il}     ; matches XIP
XLD D D VDD VDD sg13_lv_pmos w=0.3u l=0.5u      ; small, so the diode node moves within a few ns
XLO OUT D VDD VDD sg13_lv_pmos w=0.3u l=0.5u    ; matches XLD
XS OUT VBN VSS VSS sg13_lv_nmos w={sw} l=4u     ; half of XT
.ends phases_cmp

.subckt phases VDD VSS EN CLK ID RST RST_N S1 S1_N S2 S2_N LD LD_N STB SNS FW

* gated clock
XEN EN EN_N VDD VSS phases_inv                   ; minimum, static signal
XCGN CLK EN CG_N VDD VSS phases_nand2 pw=0.6u nw=0.6u   ; drives the mux, the latch feet and XCG
XCG CG_N CG VDD VSS phases_inv pw=1u nw=0.5u     ; drives the D_F ramp, a few kOhm against its 54 kOhm

* comparator bias from the 1 uA sink
XBP ID ID VDD VDD sg13_lv_pmos w=1u l=1u            ; diode for ID, long enough to match XBM
XBM VBN ID VDD VDD sg13_lv_pmos w=0.5u l=1u         ; 0.5 uA into the NMOS diode
XBN VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=4u        ; long, so tails and sinks copy it across their drain swing

* thresholds at 0.68, 0.666 and 0.50 of VDD, cut while disabled
XRT VDD VS VSS rhigh w=0.5u l=121u                  ; 358 kOhm of a 1.12 MOhm string
XRS VS V1 VSS rhigh w=0.5u l=5.3u                   ; 16 mV of ramp, the 10 ns between the first sample and the step
XRM V1 VF VSS rhigh w=0.5u l=63u                    ; 186 kOhm
XRB VF VB VSS rhigh w=0.5u l=188.5u                 ; half the string less the switch
XRE VB EN VSS VSS sg13_lv_nmos w=1u l=0.13u         ; 2.5 kOhm, taken off XRB
XCVS VS VSS cap_cmim w=18u l=18u                    ; 490 fF holds the tap against comparator kick
XCV1 V1 VSS cap_cmim w=18u l=18u                    ; same as XCVS, so both taps kick alike
XCVF VF VSS cap_cmim w=18u l=18u                    ; same as XCVS

* D_F ramp, the gated clock through an RC, same path on both edges
XRF CG F VSS rppd w=0.5u l=104u                     ; 54 kOhm
XCF F VSS cap_cmim w=20u l=20u                      ; 600 fF, 33 ns with XRF
* Both KF edges set D_F, so the far drain of XKF sees a copy of its load and the offset stays equal for rising and falling F.
XKF F VF KF VBN FE VDD VSS phases_cmp tw=2u sw=1u   ; 2 uA for a 7 ns decision on a 16 mV/ns ramp
XFE FE FE VDD VDD sg13_lv_pmos w=0.3u l=0.5u        ; same as the load diode in XKF
XFB FE VBN VSS VSS sg13_lv_nmos w=0.15u l=4u        ; 0.15 uA keeps FE biased while F is high, without it KLU stalls at the clock edges
XKR F VS KR VBN VDD VDD VSS phases_cmp tw=0.5u sw=0.25u   ; 0.5 uA, only its rising edge is used

* D_S ramp, restarted on each clock edge and emptied once SNS has followed the clock
XMA M SNS CG VSS sg13_lv_nmos w=0.3u l=0.13u        ; M follows CG while SNS is high
XMB M SNS_N CG VDD sg13_lv_pmos w=0.3u l=0.13u      ; minimum, M drives two gates
XMC M SNS_N CG_N VSS sg13_lv_nmos w=0.3u l=0.13u    ; and CG_N while SNS is low
XMD M SNS CG_N VDD sg13_lv_pmos w=0.3u l=0.13u      ; minimum, M drives two gates
XSP T M VDD VDD sg13_lv_pmos w=1u l=0.13u           ; a few kOhm beside XRS2
XRS2 T S VSS rppd w=0.5u l=426u                     ; 217 kOhm
XCS S VSS cap_cmim w=25.8u l=25.8u                  ; 1 pF, 217 ns with XRS2
XSN S M VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; empties 1 pF within 20 ns
XK1 S V1 K1 VBN VDD VDD VSS phases_cmp tw=0.5u sw=0.25u iw=2u il=1u   ; 0.5 uA suits a 1.6 mV/ns ramp, 2 um2 inputs hold the 16 mV step
XKS S VS KS VBN VDD VDD VSS phases_cmp tw=0.5u sw=0.25u iw=2u il=1u   ; same as XK1, so the 10 ns between them holds

* sense phase latch, SNS takes CG when the D_S comparator fires
XQP SNS SNS_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; also drives the SNS wire, about 1 ns into 30 fF
XQN SNS SNS_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum, the foot pulls SNS down
XQPN SNS_N SNS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; weak enough for the feet to flip
XQNN SNS_N SNS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum
XSK SK KS VSS VSS sg13_lv_nmos w=1.2u l=0.13u      ; shared foot, twice the branch width
XSA SNS_N CG SK VSS sg13_lv_nmos w=1.2u l=0.13u    ; with XSK overcomes XQPN
XSC SNS CG_N SK VSS sg13_lv_nmos w=1.2u l=0.13u    ; with XSK overcomes XQP
XSE SNS EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; clears SNS while disabled

* late clock, so that RST closes and LD falls after S2 has sampled
XRL CG CL VSS rppd w=0.5u l=29u                     ; 15 kOhm
XCL CL VSS cap_cmim w=11.5u l=11.5u                 ; 200 fF, 3 ns

* force window
XFW KF EN_N FW VDD VSS phases_nor2 pw=0.8u nw=0.15u   ; about 1 ns into 45 fF

* amplifier reset, open from the D_F + 20 ns comparator until the late clock falls
XRST KR CL RST VDD VSS phases_nand2 pw=0.4u nw=0.3u   ; about 1 ns into 50 fF
XRSTN RST RST_N VDD VSS phases_inv pw=0.4u nw=0.15u   ; about 1 ns into 50 fF
XRA RST A_N VSS rppd w=0.5u l=38u                   ; 20 kOhm
XCA A_N VSS cap_cmim w=11.5u l=11.5u                ; 200 fF, 4 ns

* CDS connection from 4 ns after the reset opens until the clock falls
XS2 CG_N A_N S2 VDD VSS phases_nor2 pw=0.6u pl=0.2u nw=0.15u nl=0.2u    ; about 1 ns into 25 fF
XS2N S2 S2_N VDD VSS phases_inv pw=0.3u pl=0.2u nw=0.15u nl=0.2u     ; about 1 ns into 25 fF

* CDS clamp from 4 ns after the reset opens until the first sample
* Keep A_N next to the output, since with K1 there the stack nodes floated above VDD and KLU stalled.
XS1 SNS K1 A_N S1 VDD VSS phases_nor3 pw=0.9u pl=0.2u nw=0.15u nl=0.2u   ; about 1 ns into 25 fF
XS1N S1 S1_N VDD VSS phases_inv pw=0.3u pl=0.2u nw=0.15u nl=0.2u      ; same

* lead transfer and strobe, kept apart by a 7 ns RC on both edges
XPN KF CL P_N VDD VSS phases_nand2                  ; minimum, drives XRP and two gates
XRP P_N PD_N VSS rppd w=0.5u l=70u                  ; 36 kOhm
XCP PD_N VSS cap_cmim w=11.5u l=11.5u               ; 200 fF, 7 ns
XLD P_N PD_N LD VDD VSS phases_nor2 pw=0.6u pl=0.2u nw=0.15u nl=0.2u    ; about 1 ns into 35 fF
XLDN LD LD_N VDD VSS phases_inv pw=0.3u pl=0.2u nw=0.15u nl=0.2u      ; same
XSTN P_N PD_N EN STB_N VDD VSS phases_nand3         ; minimum, drives XSTB alone
XSTB STB_N STB VDD VSS phases_inv pw=0.3u pl=0.2u nw=0.15u nl=0.2u     ; about 1 ns into 25 fF

.ends phases

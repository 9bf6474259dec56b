* Lead network

* phase decoding: track and auto-zero, never both
* Every switch is a PMOS passing 0.6 V, which turns off early in its gate's rising edge and
* on late in the falling edge, so the switches break before they make beyond the gate delays.
.subckt lead_phases VDD VSS EN FW TRACK_N ZERO_N ZERO_LATE_N

* auto-zero request, also held while disabled
XENP EN_N EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u           ; twice the NMOS, threshold near VDD/2
XENN EN_N EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u           ; minimum
XRQP1 RQM FW VDD VDD sg13_lv_pmos w=1.2u l=0.13u           ; series pair, four times the NMOS
XRQP2 REQUEST_N EN_N RQM VDD sg13_lv_pmos w=1.2u l=0.13u   ; series pair, four times the NMOS
XRQN1 REQUEST_N FW VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; minimum
XRQN2 REQUEST_N EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; minimum

* track phase, after the late auto-zero switches have opened
XTKP1 TKM1 FW VDD VDD sg13_lv_pmos w=1.8u l=0.13u          ; series of three, six times the NMOS
XTKP2 TKM2 EN_N TKM1 VDD sg13_lv_pmos w=1.8u l=0.13u       ; series of three, six times the NMOS
XTKP3 TRACK ZERO_DONE TKM2 VDD sg13_lv_pmos w=1.8u l=0.13u ; series of three, six times the NMOS
XTKN1 TRACK FW VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; minimum
XTKN2 TRACK EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; minimum
XTKN3 TRACK ZERO_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum
XTIP TRACK_N TRACK VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; drives four switch gates
XTIN TRACK_N TRACK VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; minimum
XTDP TRACK_DONE TRACK_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; twice the NMOS
XTDN TRACK_DONE TRACK_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum

* auto-zero phase, after the track switches have opened
XZRP1 ZRM REQUEST_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u    ; series pair, four times the NMOS
XZRP2 ZERO TRACK_DONE ZRM VDD sg13_lv_pmos w=1.2u l=0.13u  ; series pair, four times the NMOS
XZRN1 ZERO REQUEST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; minimum
XZRN2 ZERO TRACK_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum
XZIP ZERO_N ZERO VDD VDD sg13_lv_pmos w=0.6u l=0.13u       ; drives the two virtual-ground switches
XZIN ZERO_N ZERO VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; minimum
XZDP ZERO_D ZERO_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; twice the NMOS
XZDN ZERO_D ZERO_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; minimum
XZLP ZERO_LATE_N ZERO_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives four plate switches
XZLN ZERO_LATE_N ZERO_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum
XZEP ZERO_DONE ZERO_LATE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; twice the NMOS
XZEN ZERO_DONE ZERO_LATE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum

.ends lead_phases

* switched-capacitor network around the amplifier
* Cin stays on XP, Cb on its own plate. The auto-zero clears XP while Cb holds x[n-1]
* on its floating plate, so in the next track phase Cb returns +Cb x[n-1] and
* A = (Cin + Cb)/CF, b = Cb/(Cin + Cb), c = 0.
.subckt lead_network VDD VSS VCM XP XN VGP VGN YP YN TRACK_N ZERO_N ZERO_LATE_N

* capacitor unit counts (one unit is the smallest MIM, 2.13 fF)
.param cin_units=9 cb_units=13

* input and b capacitors
XCIP XP VGP cap_cmim w=1.14u l=1.14u m={cin_units}         ; 9 units, A = 22 by ratio, 20 in place after the output's settling lag
XCIN XN VGN cap_cmim w=1.14u l=1.14u m={cin_units}         ; matches XCIP
XCBP HOLDP VGP cap_cmim w=1.14u l=1.14u m={cb_units}       ; 13 units, b = 0.59 by ratio, 0.6 in place
XCBN HOLDN VGN cap_cmim w=1.14u l=1.14u m={cb_units}       ; matches XCBP

* feedback capacitors, output plate on VCM while auto-zeroing
XCFP PLATEP VGP cap_cmim w=1.14u l=1.14u                   ; one unit, the smallest that keeps the input load small
XCFN PLATEN VGN cap_cmim w=1.14u l=1.14u                   ; matches XCFP

* track: Cb and CF in the signal path
XSHP HOLDP TRACK_N XP VCM sg13_lv_pmos w=0.3u l=0.13u      ; small, its opening charge stays on Cb as offset, well on VCM so Cb still tracks at 1.32 V
XSHN HOLDN TRACK_N XN VCM sg13_lv_pmos w=0.3u l=0.13u      ; matches XSHP
XSFP PLATEP TRACK_N YN VDD sg13_lv_pmos w=0.6u l=0.13u     ; inside the feedback loop, its charge is harmless
XSFN PLATEN TRACK_N YP VDD sg13_lv_pmos w=0.6u l=0.13u     ; matches XSFP

* auto-zero: unity feedback, CF output plate and XP to VCM
XSZP VGP ZERO_N YN VCM sg13_lv_pmos w=1u l=0.13u            ; well on VCM, so its resistance does not rise with VDD through the body effect
XSZN VGN ZERO_N YP VCM sg13_lv_pmos w=1u l=0.13u            ; matches XSZP
XSRP PLATEP ZERO_LATE_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u ; opens after the virtual ground, its charge is harmless
XSRN PLATEN ZERO_LATE_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u ; matches XSRP
XSXP XP ZERO_LATE_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u    ; clears Cin's memory, 19 fF within the force half
XSXN XN ZERO_LATE_N VCM VDD sg13_lv_pmos w=0.3u l=0.13u    ; matches XSXP

* wire loads
XWGP VGP VSS cparasitic c=2f                               ; virtual ground wiring
XWGN VGN VSS cparasitic c=2f                               ; virtual ground wiring
XWHP HOLDP VSS cparasitic c=1f                             ; Cb plate wiring
XWHN HOLDN VSS cparasitic c=1f                             ; Cb plate wiring

.ends lead_network

* folded-cascode amplifier with its bias and common-mode feedback
* SENSEP and SENSEN are the common-mode sense inputs, tied to YP and YN in lead.
.subckt lead_amplifier VDD VSS EN VCM ILD VGP VGN YP YN SENSEP SENSEN

* bias from ILD
XP0 ILD ILD VDD VDD sg13_lv_pmos w=2u l=2u ng=2            ; 1 um fingers in every mirror, long L for accuracy
XPEN ILD EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u            ; EN low pulls every PMOS mirror off
XP1 NB ILD VDD VDD sg13_lv_pmos w=2u l=2u ng=2             ; 2 uA, unit mirror
XN0 NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2              ; 2 uA NMOS reference
XP2 NC ILD VDD VDD sg13_lv_pmos w=2u l=2u ng=2             ; 2 uA, unit mirror
XNC NC NC VSS VSS sg13_lv_nmos w=0.5u l=4u                 ; low W/L puts Vcn a saturation voltage above the cascode's own Vgs
XN1 PC NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2              ; 2 uA, unit mirror
XPC PC PC VDD VDD sg13_lv_pmos w=1u l=2u                   ; low W/L for the same reason on the PMOS side

* amplifier
XMT TAIL NB VSS VSS sg13_lv_nmos w=6u l=2u ng=6            ; 6 uA tail
XMIP FN VGP TAIL VSS sg13_lv_nmos w=4u l=0.5u              ; weak inversion, small gate load on the virtual ground, offset is auto-zeroed
XMIN FP VGN TAIL VSS sg13_lv_nmos w=4u l=0.5u              ; matches XMIP
XPSP FP ILD VDD VDD sg13_lv_pmos w=4u l=2u ng=4            ; fixed 4 uA of the 5 uA source
XPSN FN ILD VDD VDD sg13_lv_pmos w=4u l=2u ng=4            ; matches XPSP
XPXP FP PCM VDD VDD sg13_lv_pmos w=1u l=0.5u               ; controlled 1 uA, small so the common-mode loop has no slow pole
XPXN FN PCM VDD VDD sg13_lv_pmos w=1u l=0.5u               ; matches XPXP
XPCP YP PC FP VDD sg13_lv_pmos w=4u l=0.5u                 ; 3 uA cascode, short L for a fast folding node
XPCN YN PC FN VDD sg13_lv_pmos w=4u l=0.5u                 ; matches XPCP
XNCP YP NC BP VSS sg13_lv_nmos w=2u l=0.5u                 ; 3 uA cascode, short L for a fast output node
XNCN YN NC BN VSS sg13_lv_nmos w=2u l=0.5u                 ; matches XNCP
XNSP BP NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2             ; 2 uA sink
XNSN BN NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2             ; matches XNSP

* output common mode to VCM
XMCT CT NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2             ; 2 uA tail
XMCA VDD SENSEP CT VSS sg13_lv_nmos w=1u l=4u              ; long L lowers gm and the common-mode crossover
XMCB VDD SENSEN CT VSS sg13_lv_nmos w=1u l=4u              ; matches XMCA
XMCC PCM VCM CT VSS sg13_lv_nmos w=1u l=4u                 ; matches XMCA
XMCD PCM VCM CT VSS sg13_lv_nmos w=1u l=4u                 ; matches XMCA
XPCM PCM PCM VDD VDD sg13_lv_pmos w=1u l=0.5u              ; mirrors 1:1 into XPXP and XPXN
XPEM PCM EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u            ; EN low turns the controlled sources off

.ends lead_amplifier

.subckt lead VDD VSS EN VCM ILD XP XN FW YP YN
XPHASE VDD VSS EN FW TRACK_N ZERO_N ZERO_LATE_N lead_phases
XAMP VDD VSS EN VCM ILD VGP VGN YP YN YP YN lead_amplifier
XNET VDD VSS VCM XP XN VGP VGN YP YN TRACK_N ZERO_N ZERO_LATE_N lead_network
.ends lead

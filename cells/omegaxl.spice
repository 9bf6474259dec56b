* omegaxl channel
.subckt omegaxl VDD VSS VDDH CLK EN VCM VFB MASS STOP SBOT FTOP FBOT DOUT READY

* wake-up order
xseq CLK EN OK SEQ_BIAS SEQ_AMP SEQ_LOOP SEQ_READY VDD VSS sequencer
xbufbias BIAS_EN SEQ_BIAS VDD VSS sg13g2_buf_1
xbufamp AMP_EN SEQ_AMP VDD VSS sg13g2_buf_1
xbufloop LOOP_EN SEQ_LOOP VDD VSS sg13g2_buf_1
xbufready READY SEQ_READY VDD VSS sg13g2_buf_1
xbias VDD VSS BIAS_EN IAMP ILD IQ ID OK bias

* period phases
xphases VDD VSS BIAS_EN CLK ID RST RST_N S1 S1_N S2 S2_N LD LD_N STB SNS FW phases

* sense, lead and decision
xamp VDD VSS AMP_EN VCM IAMP MASS RST RST_N S1 S1_N S2 S2_N XP XN chargeamp
xcore VDD VSS AMP_EN VCM ILD IQ XP XN FW STB YP YN D D_N core

* electrodes
xdrivers VDD VSS VDDH VCM VFB LOOP_EN SNS FW D STOP SBOT FTOP FBOT drivers

* output buffer
xout DOUT D VDD VSS sg13g2_buf_2

* supply and reference decoupling
xdvdd VDD VSS cap_cmim w=57u l=57u   ; 5 pF local charge for the clocked blocks
xdvddh VDDH VSS cap_cmim w=36u l=36u   ; 2 pF for the level shifters
xdcm VCM VSS cap_cmim w=36u l=36u   ; 2 pF keeps the sense-step droop near 60 mV
xdfb VFB VSS cap_cmim w=36u l=36u   ; 2 pF against the force-electrode charge

* wire loads of the long nets
xwxp XP VSS cparasitic c=8f
xwxn XN VSS cparasitic c=8f
xwmass MASS VSS cparasitic c=15f
xwrst RST VSS cparasitic c=20f
xwrstn RST_N VSS cparasitic c=20f
xws1 S1 VSS cparasitic c=20f
xws1n S1_N VSS cparasitic c=20f
xws2 S2 VSS cparasitic c=20f
xws2n S2_N VSS cparasitic c=20f
xwld LD VSS cparasitic c=20f
xwstb STB VSS cparasitic c=15f
xwsns SNS VSS cparasitic c=20f
xwfw FW VSS cparasitic c=20f
xwd D VSS cparasitic c=20f
xwvcm VCM VSS cparasitic c=40f
.ends omegaxl

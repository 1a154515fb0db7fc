* ----------------------------------------------------------------------------
* bias.spice    constant-gm bias, VCM and REF
* ----------------------------------------------------------------------------

.subckt bias IREF EN IBX1 IBX2 ICMP VCM REF BRDY VDD VSS

* IREF diode, which is also the DAC's NBIAS line
XMREF1 iref1 IREF  VSS   VSS sg13_lv_nmos w=0.3u l=10u m=13  ; 13 DAC units, 3.85 nA each
XMREF2 iref2 IREF  iref1 VSS sg13_lv_nmos w=0.3u l=10u m=13  ; three in series as in the DAC
XMREF3 IREF  IREF  iref2 VSS sg13_lv_nmos w=0.3u l=10u m=13

* enable
XMENP en_b EN VDD VDD sg13_lv_pmos w=0.3u  l=0.13u  ; minimum inverter
XMENN en_b EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum inverter

* constant-gm core
XMP1   gate_p    gate_p      VDD         VDD         sg13_lv_pmos w=4u   l=8u         ; unit, large for the IBX mirrors
XMP2a  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u         ; K = 8 units, own well: I0*R = n*UT*ln 8
XMP2b  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u
XMP2c  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u
XMP2d  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u
XMP2e  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u
XMP2f  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u
XMP2g  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u
XMP2h  gate_n    gate_p      core_source core_source sg13_lv_pmos w=4u   l=8u
XRCORE VDD       core_source VSS                     rhigh        w=0.5u l=1240u      ; 3.7 Mohm, I0 = 18.7 nA at tt
XMN1C  gate_p    gate_n      core_mid1   VSS         sg13_lv_nmos w=8u   l=2u         ; self-cascode top, 16x the bottom W/L
XMN1a  core_mid1 gate_n      core_low1   VSS         sg13_lv_nmos w=4u   l=8u         ; bottom, two in series: 4x the area of one
XMN1b  core_low1 gate_n      VSS         VSS         sg13_lv_nmos w=4u   l=8u         ; 2u/8u, whose mismatch set 5 % of I0
XMN2C  gate_n    gate_n      core_mid2   VSS         sg13_lv_nmos w=8u   l=2u         ; diode, matches XMN1C
XMN2a  core_mid2 gate_n      core_low2   VSS         sg13_lv_nmos w=4u   l=8u         ; diode, matches XMN1a
XMN2b  core_low2 gate_n      VSS         VSS         sg13_lv_nmos w=4u   l=8u         ; diode, matches XMN1b

* The long lv NMOS gains about 30% in drain current from 0.2 V to 0.9 V of
* drain voltage, so every NMOS mirror of the core is a self-cascode pair.

* core off while EN is low
XMOFFP gate_p EN   VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; short channel, low leakage when off
XMOFFN gate_n en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; short channel, low leakage when off

* start-up
XMDET  sense   gate_p VDD     VDD sg13_lv_pmos w=4u    l=8u     ; I0 copy, lifts sense once the core runs
XMSRST sense   en_b   VSS     VSS sg13_lv_nmos w=0.3u  l=0.13u  ; clears sense while EN is low
XMSPD  sense   IREF   spd1    VSS sg13_lv_nmos w=0.3u  l=10u    ; one DAC unit, 3.85 nA, holds sense low
XMSPD2 spd1    IREF   spd2    VSS sg13_lv_nmos w=0.3u  l=10u    ; while the core is off
XMSPD3 spd2    IREF   VSS     VSS sg13_lv_nmos w=0.3u  l=10u
XMINJE inject1 en_b   VDD     VDD sg13_lv_pmos w=0.3u  l=0.13u  ; minimum switch
XMINJA inject2 VSS    inject1 VDD sg13_lv_pmos w=0.15u l=10u    ; six in series limit the kick to 100 nA
XMINJB inject3 VSS    inject2 VDD sg13_lv_pmos w=0.15u l=10u    ; limiter
XMINJC inject4 VSS    inject3 VDD sg13_lv_pmos w=0.15u l=10u    ; limiter
XMINJD inject5 VSS    inject4 VDD sg13_lv_pmos w=0.15u l=10u    ; limiter
XMINJF inject6 VSS    inject5 VDD sg13_lv_pmos w=0.15u l=10u    ; limiter
XMINJG inject7 VSS    inject6 VDD sg13_lv_pmos w=0.15u l=10u    ; limiter
XMINJS gate_n  sense  inject7 VDD sg13_lv_pmos w=0.15u l=0.13u  ; small gate, so sense flips in ns

* The kick switch sits next to gate_n so that the charge left in the
* limiter chain stays there when the switch opens.

* outputs
XMO1 IBX1 gate_p VDD VDD sg13_lv_pmos w=4u l=8u  ; 1:1 with XMP1, sets Gs and the amplitude
XMO2 IBX2 gate_p VDD VDD sg13_lv_pmos w=4u l=8u  ; 1:1 with XMP1, sets Gs and the amplitude
XMO3 ICMP gate_p VDD VDD sg13_lv_pmos w=4u l=8u  ; 1:1 with XMP1, off at ICMP = VDD

* VCM level shifter
XMA    level_a         gate_p  VDD     VDD     sg13_lv_pmos w=0.5u  l=8u          ; I0/8
XPA    VSS             VSS     level_a level_a sg13_lv_pmos w=0.3u  l=10u         ; dense PMOS, VSG about 0.4 V
XNB    follower_supply level_a level_b VSS     sg13_lv_nmos w=1u    l=2u          ; NMOS follower, W/L 0.5 sets VCM at 0.4 V
XMBC   level_b         gate_n  sink_b  VSS     sg13_lv_nmos w=1u    l=2u          ; I0/8 sink, top
XMB    sink_b          gate_n  VSS     VSS     sg13_lv_nmos w=0.3u  l=10u         ; I0/8 sink, bottom
XMC    level_c         gate_p  VDD     VDD     sg13_lv_pmos w=1u    l=4u          ; I0/2
XPC    VSS             level_b level_c level_c sg13_lv_pmos w=0.3u  l=10u         ; matches XPA
XNV    follower_supply level_c VCM     VSS     sg13_lv_nmos w=1u    l=2u          ; VCM follower, matches XNB
XMVC   VCM             gate_n  sink_v  VSS     sg13_lv_nmos w=12u   l=2u ng=3          ; 1.5 I0 sink, top
XMV    sink_v          gate_n  VSS     VSS     sg13_lv_nmos w=3u    l=8u          ; 1.5 I0 sink, bottom
XMVSUP follower_supply en_b    VDD     VDD     sg13_lv_pmos w=1u    l=0.13u       ; cuts follower leakage while EN is low
XMAOFF level_a         en_b    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u       ; defined nodes while EN is low
XMBOFF level_b         en_b    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u       ; defined nodes while EN is low
XMCOFF level_c         en_b    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u       ; defined nodes while EN is low
XMVOFF VCM             en_b    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u       ; VCM starts from 0 after every enable
XCV    VSS             VCM     VSS     VSS     sg13_lv_nmos w=10u   l=10u   m=17  ; Cv about 19 pF, NMOS in inversion at VCM

* VCM = 2*(VSG_p - VGS_n) = 0.4 V, so the P and N threshold shifts cancel. Cv
* leaks 7 nA at tt and 43 nA at ff_hot through its gate, supplied by XNV.

* boost until the boost timer ends
XMBSTV boost_drain boost_b    follower_supply VDD sg13_lv_pmos w=2u   l=0.13u      ; switch, carries the uA charging current
XNVB   boost_drain level_c    VCM             VSS sg13_lv_nmos w=1u   l=2u    m=8  ; 8 more followers, same density
XMGNS  boost_gate  boost      gate_n          VSS sg13_lv_nmos w=0.3u l=0.13u      ; minimum switch on the gates
XMGNO  boost_gate  boost_b    VSS             VSS sg13_lv_nmos w=0.3u l=0.13u      ; minimum clamp, off gates at VSS
XMVBC  VCM         boost_gate sink_boost      VSS sg13_lv_nmos w=48u  l=1u ng=10         ; 12 I0 sink, top
XMVB   sink_boost  boost_gate VSS             VSS sg13_lv_nmos w=12u  l=4u ng=3         ; 12 I0 sink, bottom
XMREFS VCM         ready_b    REF             VSS sg13_lv_nmos w=1u   l=0.13u      ; shorts XRREF until BRDY

* The boost sink is switched at its gates, not in its drain, because its
* gate area dumps charge into gate_n when the channel goes away. The
* followers and sinks scale together, so VCM moves by about 2 mV at tt
* and ss_cold when the boost ends, and by 17 mV at ff_hot, where Cv
* leaks most and VCM settles in 8 us. The ready timer covers that.

* REF filter
XRREF VCM REF VSS     rhigh        w=0.5u l=2640u       ; 7.8 Mohm
XCREF VSS REF VSS VSS sg13_lv_pmos w=10u  l=10u   m=22  ; 7.5 pF, depletion: 2.7 kHz at tt

* REF uses a PMOS in depletion (gate at REF, well at VSS). An NMOS in
* inversion leaks about 35 times more per picofarad, which would offset
* REF by tens of mV through XRREF.

* timer current from IREF, off after BRDY
XMTD  timer_gate timer_gate VDD       VDD sg13_lv_pmos w=1u    l=8u     ; diode for the timer sources
XMTN  timer_top  IREF       timer_a   VSS sg13_lv_nmos w=0.3u  l=10u    ; one DAC unit, 3.85 nA
XMTN2 timer_a    IREF       timer_b   VSS sg13_lv_nmos w=0.3u  l=10u
XMTN3 timer_b    IREF       timer_en  VSS sg13_lv_nmos w=0.3u  l=10u
XMTNB timer_gate timer2_b   timer_top VSS sg13_lv_nmos w=0.3u  l=0.13u  ; minimum switch, off after BRDY
XMTNE timer_en   EN         VSS       VSS sg13_lv_nmos w=0.3u  l=0.13u  ; minimum switch, off while EN is low
XMTPU timer_gate timer2_b   VDD       VDD sg13_lv_pmos w=0.15u l=0.13u  ; parks the timer sources after BRDY

* The cut-off switch sits above the three long devices, so that after BRDY
* they pull every node below it to VSS and none is held by leakage alone.

* boost timer
XMT1  timer1      timer_gate VDD         VDD sg13_lv_pmos w=1u    l=8u     ; 4 nA
XMT1R timer1      en_b       VSS         VSS sg13_lv_nmos w=0.3u  l=0.13u  ; reset, beats XMT1F
XMT1F timer1      boost      timer1_hold VDD sg13_lv_pmos w=0.15u l=0.5u   ; latches the end
XMT1Q timer1_hold en_b       VDD         VDD sg13_lv_pmos w=0.15u l=0.13u  ; no latch while EN is low
XCT1  timer1      VSS                        cap_cmim     w=13u   l=13u    ; 0.25 pF: 16 to 35 us
XMB1P boost       timer1     boost_p     VDD sg13_lv_pmos w=0.15u l=0.5u   ; slow input, long channel
XMB1Q boost_p     en_b       VDD         VDD sg13_lv_pmos w=0.3u  l=0.13u  ; NOR with en_b
XMB1N boost       timer1     VSS         VSS sg13_lv_nmos w=0.15u l=0.5u   ; slow input, long channel
XMB1M boost       en_b       VSS         VSS sg13_lv_nmos w=0.15u l=0.13u  ; NOR with en_b
XMB2P boost_b     boost      VDD         VDD sg13_lv_pmos w=0.5u  l=0.13u  ; minimum inverter
XMB2N boost_b     boost      VSS         VSS sg13_lv_nmos w=0.3u  l=0.13u  ; minimum inverter

* ready timer
XMT2  timer2      timer_gate VDD VDD sg13_lv_pmos w=1u    l=8u     ; 4 nA
XMT2R timer2      boost      VSS VSS sg13_lv_nmos w=0.3u  l=0.13u  ; held while boosting
XMT2Q timer2      en_b       VSS VSS sg13_lv_nmos w=0.3u  l=0.13u  ; reset, beats XMT2F
XMT2F timer2      timer2_b   VDD VDD sg13_lv_pmos w=0.15u l=0.5u   ; latches the end
XCT2  timer2      VSS                cap_cmim     w=15u   l=15u    ; 0.34 pF: 23 to 43 us
XMR1P timer2_b    timer2     VDD VDD sg13_lv_pmos w=0.15u l=0.5u   ; slow input, long channel
XMR1N timer2_b    timer2     VSS VSS sg13_lv_nmos w=0.15u l=0.5u   ; slow input, long channel
XMR2P timer2_done timer2_b   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u  ; minimum inverter
XMR2N timer2_done timer2_b   VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum inverter

* The timers run on IREF rather than on I0, whose spread over the corners
* is 2.7 to 1. BRDY therefore needs the IREF current.

* BRDY once the timer is done and the core runs
XMR3PA ready_b timer2_done VDD     VDD sg13_lv_pmos w=0.3u l=0.13u  ; minimum NAND
XMR3PB ready_b sense       VDD     VDD sg13_lv_pmos w=0.3u l=0.13u  ; minimum NAND
XMR3NA ready_b timer2_done ready_n VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum NAND
XMR3NB ready_n sense       VSS     VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum NAND
XMR4P  BRDY    ready_b     VDD     VDD sg13_lv_pmos w=0.5u l=0.13u  ; drives the logic and the kick
XMR4N  BRDY    ready_b     VSS     VSS sg13_lv_nmos w=0.3u l=0.13u  ; drives the logic and the kick

.ends bias

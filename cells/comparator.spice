* ----------------------------------------------------------------------------
* comparator.spice    continuous-time comparator with hysteresis
* ----------------------------------------------------------------------------

.subckt comparator INP INN EN IBIAS OUT VDD VSS

* enable
XM1  disable EN      VDD    VDD sg13_lv_pmos w=0.15u  l=0.5u       ; logic only, l=0.5u cuts PMOS leakage
XM2  disable EN      VSS    VSS sg13_lv_nmos w=0.15u  l=0.13u      ; short channel leaks least

* bias diode
* The switch opens the IBIAS branch while disabled, so the bias mirror
* feeding IBIAS rises to VDD and carries no current.
XM3  IBIAS   EN      mirror VSS sg13_lv_nmos w=0.15u  l=0.13u      ; switch, passes 20 nA with mV drop
XM4  mirror  mirror  VSS    VSS sg13_lv_nmos w=1u     l=8u         ; shared 20 nA unit
XM5  mirror  disable VSS    VSS sg13_lv_nmos w=0.15u  l=0.13u      ; parks every mirror gate at VSS

* input pair and tail
XM6  tail    mirror  foot   VSS sg13_lv_nmos w=1u     l=8u         ; 1:1 copy, about 20 nA tail
XM7  foot    EN      VSS    VSS sg13_lv_nmos w=0.5u   l=0.13u      ; a long tail off at Vgs = 0 leaks nA hot
XM8a drain_n INN     tail   VSS sg13_lv_nmos w=1u     l=2u         ; weak inversion at 10 nA, sets nUT
XM8b drain_n INN     tail   VSS sg13_lv_nmos w=1u     l=2u
XM9a drain_p INP     tail   VSS sg13_lv_nmos w=1u     l=2u         ; matched to XM8
XM9b drain_p INP     tail   VSS sg13_lv_nmos w=1u     l=2u

* hysteresis loads
* The 3:2 ratio of cross-coupled to diode units puts the trip points near
* +-nUT ln(3/2), which simulates as +-8 to +-10 mV over the corners.
XM10a drain_n drain_n VDD   VDD sg13_lv_pmos w=0.5u   l=1u         ; diode, two units
XM10b drain_n drain_n VDD   VDD sg13_lv_pmos w=0.5u   l=1u
XM11a drain_n drain_p VDD   VDD sg13_lv_pmos w=0.5u   l=1u         ; cross-coupled, three units
XM11b drain_n drain_p VDD   VDD sg13_lv_pmos w=0.5u   l=1u
XM11c drain_n drain_p VDD   VDD sg13_lv_pmos w=0.5u   l=1u
XM12a drain_p drain_p VDD   VDD sg13_lv_pmos w=0.5u   l=1u         ; diode, two units
XM12b drain_p drain_p VDD   VDD sg13_lv_pmos w=0.5u   l=1u
XM13a drain_p drain_n VDD   VDD sg13_lv_pmos w=0.5u   l=1u         ; cross-coupled, three units
XM13b drain_p drain_n VDD   VDD sg13_lv_pmos w=0.5u   l=1u
XM13c drain_p drain_n VDD   VDD sg13_lv_pmos w=0.5u   l=1u

* current summing node
* The pull-up is about twice the pull-down because the first buffer trips
* high (near VDD - |VTp|), which balances the rise and fall delays.
XM14 sum     drain_n VDD    VDD sg13_lv_pmos w=0.6u   l=0.5u       ; pull-up, about 1.2x the INN diode current
XM15 sink    drain_p VDD    VDD sg13_lv_pmos w=0.25u  l=0.5u       ; about 0.5x the INP diode current, static half the time
XM16 sink    sink    VSS    VSS sg13_lv_nmos w=0.15u  l=0.13u      ; minimum size, low leakage when off
XM17 sum     sink    VSS    VSS sg13_lv_nmos w=0.15u  l=0.13u      ; pull-down, matched to XM16
XM18 sum     EN      VDD    VDD sg13_lv_pmos w=0.15u  l=0.5u       ; holds sum high while disabled

* current-starved buffers
* Each NMOS path is limited by a mirror of the bias diode, so the crowbar
* current of a slow input edge is bounded by the limit of that stage.
XM19 buffer1 sum     VDD    VDD sg13_lv_pmos w=0.15u  l=0.5u       ; weak, low leakage
XM20 buffer1 sum     limit1 VSS sg13_lv_nmos w=0.15u  l=0.5u       ; weak, low leakage
XM21 limit1  mirror  VSS    VSS sg13_lv_nmos w=0.5u   l=4u         ; limit about 20 nA
XM22 buffer1 disable VSS    VSS sg13_lv_nmos w=0.15u  l=0.13u      ; holds buffer1 low while disabled
XM23 buffer2 buffer1 VDD    VDD sg13_lv_pmos w=0.15u  l=0.5u       ; minimum width
XM24 buffer2 buffer1 limit2 VSS sg13_lv_nmos w=0.15u  l=0.13u      ; minimum size
XM25 limit2  mirror  VSS    VSS sg13_lv_nmos w=1u     l=2u         ; limit about 50 nA
XM26 OUT     buffer2 VDD    VDD sg13_lv_pmos w=0.3u   l=0.5u       ; rising edge under 10 ns into 5 fF
XM27 OUT     buffer2 limit3 VSS sg13_lv_nmos w=0.15u  l=0.13u      ; minimum size
XM28 limit3  mirror  VSS    VSS sg13_lv_nmos w=4u     l=0.5u       ; limit about 0.3 uA, falling edge 12 to 38 ns
XM29 OUT     disable VSS    VSS sg13_lv_nmos w=0.15u  l=0.13u      ; holds OUT low while disabled

.ends comparator

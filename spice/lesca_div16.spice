* ============================================================================
* lesca_div16.spice  TSPC Johnson divide-by-16 with reset
* ============================================================================
.subckt lesca_div16 CK RSTN OUT OUTB S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS

* ---------------------------------------------------------------- ring
* Each flop is a nine-device TSPC flop with an inverting output O, followed by
* a state inverter S. Flop 0 takes O7 (= ~S7) directly, which gives the one
* inversion of the Johnson ring. RSTN low forces X high, so O goes high and S
* low at the next CK high. The reset therefore needs CK running.
* flop 0
XP1_0  A0    O7    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u   $ stacked pull-up, X rises in the low half cycle
XP2_0  X0    CK    A0    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_0  X0    O7    B0    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_0  B0    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u   $ reset foot, opens while RSTN is low
XPR_0  X0    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u   $ holds X high in reset, so O is high after one CK
XP3_0  Y0    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u   $ precharge only, half a cycle to charge Y
XN2_0  Y0    X0    C0    VSS  sg13_lv_nmos w=0.8u  l=0.13u   $ evaluate stack, sized as the output pull-down
XN3_0  C0    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_0  O0    Y0    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u   $ O rises, sets S falling edge
XN4_0  O0    CK    E0    VSS  sg13_lv_nmos w=0.8u  l=0.13u   $ O falls, sets S rising edge (OUT)
XN5_0  E0    Y0    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_0  S0    O0    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u   $ state buffer, drives next D and the port
XNS_0  S0    O0    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flop 1
XP1_1  A1    S0    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u
XP2_1  X1    CK    A1    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_1  X1    S0    B1    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_1  B1    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPR_1  X1    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP3_1  Y1    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u
XN2_1  Y1    X1    C1    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN3_1  C1    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_1  O1    Y1    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XN4_1  O1    CK    E1    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN5_1  E1    Y1    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_1  S1    O1    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNS_1  S1    O1    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flop 2
XP1_2  A2    S1    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u
XP2_2  X2    CK    A2    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_2  X2    S1    B2    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_2  B2    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPR_2  X2    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP3_2  Y2    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u
XN2_2  Y2    X2    C2    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN3_2  C2    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_2  O2    Y2    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XN4_2  O2    CK    E2    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN5_2  E2    Y2    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_2  S2    O2    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNS_2  S2    O2    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flop 3
XP1_3  A3    S2    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u
XP2_3  X3    CK    A3    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_3  X3    S2    B3    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_3  B3    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPR_3  X3    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP3_3  Y3    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u
XN2_3  Y3    X3    C3    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN3_3  C3    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_3  O3    Y3    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XN4_3  O3    CK    E3    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN5_3  E3    Y3    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_3  S3    O3    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNS_3  S3    O3    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flop 4
XP1_4  A4    S3    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u
XP2_4  X4    CK    A4    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_4  X4    S3    B4    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_4  B4    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPR_4  X4    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP3_4  Y4    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u
XN2_4  Y4    X4    C4    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN3_4  C4    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_4  O4    Y4    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XN4_4  O4    CK    E4    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN5_4  E4    Y4    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_4  S4    O4    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNS_4  S4    O4    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flop 5
XP1_5  A5    S4    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u
XP2_5  X5    CK    A5    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_5  X5    S4    B5    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_5  B5    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPR_5  X5    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP3_5  Y5    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u
XN2_5  Y5    X5    C5    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN3_5  C5    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_5  O5    Y5    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XN4_5  O5    CK    E5    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN5_5  E5    Y5    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_5  S5    O5    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNS_5  S5    O5    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flop 6
XP1_6  A6    S5    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u
XP2_6  X6    CK    A6    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_6  X6    S5    B6    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_6  B6    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPR_6  X6    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP3_6  Y6    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u
XN2_6  Y6    X6    C6    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN3_6  C6    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_6  O6    Y6    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XN4_6  O6    CK    E6    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN5_6  E6    Y6    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_6  S6    O6    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNS_6  S6    O6    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flop 7
XP1_7  A7    S6    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u
XP2_7  X7    CK    A7    VDD  sg13_lv_pmos w=0.8u  l=0.13u
XN1_7  X7    S6    B7    VSS  sg13_lv_nmos w=0.6u  l=0.13u
XNR_7  B7    RSTN  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u
XPR_7  X7    RSTN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u
XP3_7  Y7    CK    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u
XN2_7  Y7    X7    C7    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN3_7  C7    CK    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XP4_7  O7    Y7    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XN4_7  O7    CK    E7    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XN5_7  E7    Y7    VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u
XPS_7  S7    O7    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u
XNS_7  S7    O7    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ---------------------------------------------------------------- outputs
* OUT leaves O7 through one inverter and OUTB leaves S7 through one more, so
* OUTB lags OUT by about one inverter delay. The detector bench measures the
* balance point with this skew in place.
XPOUT  OUT   O7    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u   $ 2 x inv_n1_p2 for the sampler input and wire, tables/inverter_delay.csv
XNOUT  OUT   O7    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u
XPOUTB OUTB  S7    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u
XNOUTB OUTB  S7    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u

* ---------------------------------------------------------------- wires
Cwire_ck    CK    VSS  10f  $ estimated wire load
Cwire_out   OUT   VSS  5f   $ estimated wire load
Cwire_outb  OUTB  VSS  5f   $ estimated wire load
Cwire_o7    O7    VSS  1f   $ estimated wire load
.ends lesca_div16

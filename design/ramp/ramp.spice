* ---------------------------------------------------------------------------
* ramp.spice  Ring-amplifier switched-capacitor gain stage, transistor level
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates of the phase logic
* ---------------------------------------------------------------------------

.subckt ramp_inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends

.subckt ramp_drv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=2
.ends

* Driver of the bootstraps and of the VIN switch's PMOS, twice ramp_drv
.subckt ramp_drv_wide in out vdd vss
XMN out in vss vss sg13_lv_nmos w=2u   l=0.13u ng=2
XMP out in vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=4
.ends

* Long-channel inverter, a delay step between the copies of P1
.subckt ramp_dly in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.5u  ng=1
.ends

.subckt ramp_nand3 a b c out vdd vss
XMPA out a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB out b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPC out c vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA out a n1  vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNB n1  b n2  vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNC n2  c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends

.subckt ramp_nand2 a b out vdd vss
XMPA out a  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMPB out b  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNA out a  n1  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMNB n1  b  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
.ends

.subckt ramp_nor2 a b out vdd vss
XMPA n1  a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPB out b n1  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA out a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB out b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* ---------------------------------------------------------------------------
* Phase logic
* ---------------------------------------------------------------------------

* P2 inside waits for the last copy of P1 to fall, and P1 inside for P2 to
* fall. The copies of P1 fall in order: p1x (V_X reset), p1a (auto-zero),
* p1h (C2 and C3 holds), p1v (VIN and VOUT).
.subckt ramp_phase EN P1 P2 enb p1a p1ab p1vb p1vd p2i p2b ser serb
+ xon xonb oon oonb con conb hon honb VDD VSS
XENB  EN   enb        VDD VSS ramp_inv
XP2N  P2   EN   p1vb p2ib VDD VSS ramp_nand3
XP2I  p2ib p2i        VDD VSS ramp_drv
XP2B  p2i  p2b        VDD VSS ramp_drv
XP1N  P1   EN   p2ib p1xb VDD VSS ramp_nand3
XP1X  p1xb p1x        VDD VSS ramp_drv
XD1   p1x  d1         VDD VSS ramp_dly
XD2   d1   p1a        VDD VSS ramp_dly
XP1AB p1a  p1ab       VDD VSS ramp_drv
XD3   p1a  d3         VDD VSS ramp_dly
XD4   d3   p1h        VDD VSS ramp_dly
XP1HB p1h  p1hb       VDD VSS ramp_drv
XD5   p1h  d5         VDD VSS ramp_dly
XD6   d5   p1v        VDD VSS ramp_dly
XP1VB p1v  p1vb       VDD VSS ramp_drv_wide
XP1VD p1vb p1vd       VDD VSS ramp_drv
XSER  p1x  enb  ser   VDD VSS ramp_nor2
XSERB ser  serb       VDD VSS ramp_drv

* Bootstrap drives. They follow the gated phases, so EN low leaves every
* bootstrap precharged and off. A bootstrap left on through a power-up was
* never precharged, and at the first EN rise its boosted plate fell far
* enough below VDD to forward-bias the precharge PMOS into its n-well.
XXON  p1xb xon        VDD VSS ramp_drv_wide
XXONB xon  xonb       VDD VSS ramp_drv_wide
XOON  p1vb oon        VDD VSS ramp_drv_wide
XOONB oon  oonb       VDD VSS ramp_drv_wide
XCON  p2ib con        VDD VSS ramp_drv_wide
XCONB con  conb       VDD VSS ramp_drv_wide

* EN low closes the C2 and C3 holds, so A2's inputs follow V_A, which A1
* pulls to VDD
XHON  p1hb EN   hon   VDD VSS ramp_nand2
XHONB hon  honb       VDD VSS ramp_drv
.ends

* ---------------------------------------------------------------------------
* Bootstrap
* ---------------------------------------------------------------------------

* While on is high, g sits at vcm plus the charge of cb, about VCM + VDD.
* The n-wells of MT1, MTG are tied to the boosted plate t. MG2 keeps the
* pull-down MG1 below VDD while g is boosted.
.subckt ramp_boot on onb g vcm vdd vss
XMB1 b   onb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMB2 b   g   vcm vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMT1 t   g   vdd t   sg13_lv_pmos w=1u   l=0.13u ng=1
XMTG g   h   t   t   sg13_lv_pmos w=1u   l=0.13u ng=1
XMH1 h   on  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH2 h   on  b   vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMG2 g   vdd mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMG1 mid onb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XCB  t   b   cap_cmim w=5.72u l=5.72u m=2
.ends

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------

* Every device of the stage outside the phase logic, with the three
* bootstraps beside the switches that they drive. C_A, C_B and C1 stay
* with the capacitor array of ramp.
.subckt ramp_core VIN VCM VOUT vx ca_l a1in EN enb p1a p1ab p1vb p1vd p2i p2b ser serb
+ xon xonb oon oonb con conb hon honb VDD VSS

* VIN switch
XSIN ca_l p1vd VIN VSS sg13_lv_nmos w=40u l=0.13u ng=20
XSIP ca_l p1vb VIN VDD sg13_lv_pmos w=40u l=0.13u ng=20

* C_A plate to VCM in P2, bootstrapped
XBCA con conb gca VCM VDD VSS ramp_boot
XSCA ca_l gca VCM VSS sg13_lv_nmos w=3u l=0.13u ng=1

* V_X and VOUT resets, bootstrapped, with a half-size dummy at V_X. VOUT
* can start P1 0.375 V below VCM, and a gate boosted at once to VCM + VDD
* held more than VDD from gate to drain for 0.3 ns to 0.9 ns. The VOUT
* reset's gate is therefore fed through XRO, about 26 kohm, so it climbs
* no faster than VOUT comes up, and its bootstrap drives less charge.
XBX  xon xonb gx VCM VDD VSS ramp_boot
XSX  vx   gx  VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSXD vx   xonb vx VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBO  oon oonb go VCM VDD VSS ramp_boot
XRO  go   gos VSS rppd w=0.5u l=50u b=0 m=1
XSO  VOUT gos VCM VSS sg13_lv_nmos w=6u l=0.13u ng=3

* Holds at VCM in power-down, while every bootstrap is off
XPXN vx   enb VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPXP vx   EN  VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPON VOUT enb VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPOP VOUT EN  VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPCN ca_l enb VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPCP ca_l EN  VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1

* A1, degenerated, with its auto-zero switch and half-size dummies
XA1N va   a1in a1ns VSS sg13_lv_nmos w=3u  l=0.2u ng=2
XA1P va   a1in a1ps VDD sg13_lv_pmos w=12u l=0.2u ng=4
XRA1N a1ns VSS VSS rppd w=0.5u l=1.7u b=0 m=1
XRA1P VDD a1ps VSS rppd w=0.5u l=1.7u b=0 m=1
XAZN a1in p1a  va   VSS sg13_lv_nmos w=2u l=0.13u ng=1
XAZP a1in p1ab va   VDD sg13_lv_pmos w=2u l=0.13u ng=1
XAZDN a1in p1ab a1in VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAZDP a1in p1a  a1in VDD sg13_lv_pmos w=1u l=0.13u ng=1

* C2 and C3 with their holds to V_A
XC2  va a2t cap_cmim w=5.72u l=5.72u
XC3  va a2b cap_cmim w=5.72u l=5.72u
XHTN a2t hon  va VSS sg13_lv_nmos w=1u l=0.13u ng=1
XHTP a2t honb va VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHBN a2b hon  va VSS sg13_lv_nmos w=1u l=0.13u ng=1
XHBP a2b honb va VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Offset capacitors, each six 2 um units in series, switched between VCM
* and VSS at the start of P2. A unit under 2 um is not drawn by the kit's
* generator, and six in series keep the offset of two 1.14 um units.
XOST1 a2t   ostm1 cap_cmim w=2u l=2u
XOST2 ostm1 ostm2 cap_cmim w=2u l=2u
XOST3 ostm2 ostm3 cap_cmim w=2u l=2u
XOST4 ostm3 ostm4 cap_cmim w=2u l=2u
XOST5 ostm4 ostm5 cap_cmim w=2u l=2u
XOST6 ostm5 ost   cap_cmim w=2u l=2u
XOSB1 a2b   osbm1 cap_cmim w=2u l=2u
XOSB2 osbm1 osbm2 cap_cmim w=2u l=2u
XOSB3 osbm2 osbm3 cap_cmim w=2u l=2u
XOSB4 osbm3 osbm4 cap_cmim w=2u l=2u
XOSB5 osbm4 osbm5 cap_cmim w=2u l=2u
XOSB6 osbm5 osb   cap_cmim w=2u l=2u
XOTN  ost p2i VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOTM  ost p2b VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOTP  ost p2i VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XOBN  osb p2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOBM  osb p2i VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOBP  osb p2b VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* A2T drives V_BP and A2B drives V_BN. The series devices conduct from the
* fall of p1x, so neither stage fights a clamp in P1.
XA2TP vbp a2t VDD  VDD sg13_lv_pmos w=3u   l=0.2u  ng=2
XA2TN vbp a2t a2ts VSS sg13_lv_nmos w=0.9u l=0.2u  ng=1
XA2TS a2ts ser VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XA2BN vbn a2b VSS  VSS sg13_lv_nmos w=0.9u l=0.2u  ng=1
XA2BP vbn a2b a2bs VDD sg13_lv_pmos w=3u   l=0.2u  ng=2
XA2BS a2bs serb VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=2

* Clamps hold MCP and MCN off outside P2
XKP vbp p2i VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XKN vbn p2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Output devices
XMCP VOUT vbp VDD VDD sg13_lv_pmos w=2u   l=0.3u ng=2
XMCN VOUT vbn VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1

* Power-down: A1's input is parked at VSS, so A1 draws no current
XPDA a1in enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------

.subckt ramp VDD VSS EN P1 P2 VIN VCM VOUT

* Phases, copies and power-down gates
XPH EN P1 P2 enb p1a p1ab p1vb p1vd p2i p2b ser serb
+ xon xonb oon oonb con conb hon honb VDD VSS ramp_phase

* Analog core
XCORE VIN VCM VOUT vx ca_l a1in EN enb p1a p1ab p1vb p1vd p2i p2b ser serb
+ xon xonb oon oonb con conb hon honb VDD VSS ramp_core

* Sampling and feedback capacitors, 50 fF units
XCA  ca_l vx cap_cmim w=5.72u l=5.72u m=30
XCB  VOUT vx cap_cmim w=5.72u l=5.72u m=20
XC1  a1in vx cap_cmim w=5.72u l=5.72u m=6

.ends


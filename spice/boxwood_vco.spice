* boxwood_vco top level

.subckt boxwood_vco VCC GND IBIAS EN VF TRIM2 TRIM1 TRIM0 OUTP OUTN

* TANK
* Two uncoupled 1.5 nH halves from the centre tap, 2.36 Ohm each for a Q of 10 at 2.5 GHz.
* The inductor is a lumped model outside the core; the kit has no inductor model.
L1 CT LP 1.5n
RL1 LP TANKP 2.36
L2 CT LN 1.5n
RL2 LN TANKN 2.36
* tank common mode about VCC - 0.42 V at 14.6 mA; rppd like the NIC base bias RVB, so B - T
* holds over temperature and the rppd corners
XRCT VCC CT GND rppd w=88e-6 l=10e-6 m=1 b=0
* fixed tank capacitor, 0.95 pF differential
XCT TANKP TANKN cap_cmim w=25.1e-6 l=25.1e-6 m=1

* VF POLE
* 2 kOhm and 1 pF, a pole near 80 MHz ahead of both tune_ctrl and the loss feed-forward, so a fast
* VF edge reaches the VIC no sooner than the shunt that must carry its gain
XRVF VF VFI GND rppd w=1e-6 l=7.7e-6 m=1 b=0
XCVF VFI GND cap_cmim w=26e-6 l=26e-6 m=1

* CORE AND CONTROL
XCORE VCC TANKP TANKN VCP VCN NBIAS ENS GND vco_core
XTUNE VCC VFI VREF VCP VCN NBIAS PBIAS ENS ENSB GND tune_ctrl
XAGC VCC TANKP TANKN CT VFI VREF NBIAS ENS ENSB GND agc
XTRIM TANKP TANKN TRIM0 TRIM1 TRIM2 GND trim_bank
* The buffer switches on with the fast edge ENSF, ahead of the core
XBUF VCC TANKP TANKN OUTP OUTN NBIAS ENSF GND out_buffer
XBIAS VCC IBIAS EN NBIAS PBIAS VREF ENS ENSB ENSF GND bias

.ends boxwood_vco

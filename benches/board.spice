* board: off-die parts and bench references around slcr
.subckt board VIN LXA LXB VOUT VBAT VOUTC VBATC PD VREFO VREFLD VMPP gnd
+ vdd=1.8 vs=0.3 pd_until=20u pd_again=1

* thermoelectric source, 1 MOhm
Vteg teg gnd {vs}
Rteg teg vin_b 1meg

* input capacitor, 20 mOhm ESR, and an ammeter on the regulator's VIN pin
CIN vin_b cin_esr 75n
RCIN cin_esr gnd 20m
VAIN vin_b VIN 0

* inductor, Q about 31 at 250 kHz, with its winding capacitance
VL LXA l_in 0
L1 l_in l_mid 100u
RL l_mid LXB 5
CL LXA LXB 2p

* output capacitor and the controller's own supply pin, through an ammeter
CO VOUT co_esr 110n
RCO co_esr gnd 20m
VAOUT VOUT VOUTC 0

* battery behind 1 Ohm, storage capacitor, controller pin through an ammeter
Vbat bat gnd {vdd}
Rbat bat VBAT 1
CB VBAT cb_esr 2.2u
RCB cb_esr gnd 20m
VABAT VBAT VBATC 0

* bench references through 10 kOhm
Vrefo refo gnd 1.005
Rrefo refo VREFO 10k
Vrefld refld gnd 0.980
Rrefld refld VREFLD 10k
Vmpp mpp gnd {0.59*vs}
Rmpp mpp VMPP 10k
CVMPP VMPP gnd 1p

* power-down from an sg13g2 inverter on VOUTC: high until pd_until, then low; high again at pd_again
Vpdn pd_n gnd pwl(0 0 {pd_until} 0 {pd_until+5n} 1 {pd_again} 1 {pd_again+5n} 0)
Rpdn pd_n pd_in 1k
XPD PD pd_in VOUTC gnd sg13g2_inv_1
.ends board

# dly_eb: replica loop out of range at VOUTC 0.8 V, ss 0 C

## What failed
At VOUTC 0.8 V, ss, 0 C, tEB was 4.88 us at vB 1.6 V and 4.40 us at vB 2.0 V, a (vB - vO) tEB of
3.9 to 5.3 V us against 0.45. The replica node nr sat at 1.47 V instead of VOUTC, and the hv NMOS
switch-cascode passed 1.1 uA of the 2.7 to 4 uA timing current.

## Cause
Two headroom limits met at the low supply. The hv NMOS (gate on VOUTC, source on the lv diode at
0.2 to 0.26 V) had 0.55 to 0.6 V of VGS, below its threshold at ss 0 C (it passes 0.2 uA at
W/L 180 there). The hv PMOS replica pair needed 0.75 V of VSG at 2.7 uA, which left gp at about
0.05 V, below the NMOS mirror and cascode that had to fit under it. A wider switch or a lower diode
voltage could not recover both.

## Fix
- The switch moved to the VBATC end: an hv PMOS (8/0.4) whose gate is pulled down by an hv NMOS on
  en and pulled up by an hv PMOS also on en (weak while running, strong at the end). No lv device
  touches vbatc or the switch's gate.
- The replica pair and its mirror copies are lv PMOS (VSG 0.47 V at 4 uA, ss 0 C), with gp 0.33 V
  or more at VOUTC 0.8 V.
- The NMOS mirror is a wide-swing cascode: Md's gate on the cascode's drain, the cascode biased by a
  diode at 8 times the density, so both mirror drains sit about 0.1 V above ground.
- nr is parked at 0 while idle (the switch takes about 8 ns to open, which lifted nr 0.45 V above
  VOUTC once pb was off), and pb's well is on VOUTC (through the gate-to-well capacitance the gp kick
  had pulled nr to -0.23 V).

blk_dly_eb, (vB - vO) tEB at VOUTC 0.8 V: 0.55 to 0.60 V us at ss_cold, 0.43 to 0.45 at tt, 0.33 to
0.35 at ff_hot.

# slcr

slcr is the supply macro of a wireless sensor microcontroller on IHP SG13G2: a clockless,
nested-hysteretic switched-inductor charging regulator. It harvests an on-chip thermoelectric
generator (vS 0.15 to 0.5 V behind 1 MOhm, at most 62 nW) into a 1.0 V rail, charges a 1.6 to 2.0 V
battery with the energy packets that the rail does not need, and bucks from the battery when a radio
steps the load from 20 nA to 1 mA. Three relaxation-oscillator loops share one off-die inductor, after
Chang and Rincón-Mora, "Fast Energy-Harvesting TEG-Supplied Charging Regulator Microsystem",
Section II.

```
  vS   RS 1M     VIN                    LXA   L 100u, 5 Ohm   LXB
 -(~)--/\/\--+-------[MI]--+-------------( off-die )--------+--[MOB]-- VOUT -+- CO 110n - load
             CIN 75n        +-[MOI]- VOUT                    +--[MB ]-- VBAT -+ CB 2.2u + battery
                                                             +--[MGB]-- GND
  VREFO  - CP_O   (hcmp_n) -+        ref_na: nA bias of every block, bias_ok
  VREFLD - CP_LD  (hcmp_n) -+- ctl: sg13g2 SR latches, mutex and switching logic, on VOUTC
  VMPP   - CP_MPP (hcmp_p) -+   |    dly_es (tES), dly_eb (tEB), dly_hold (assist hold, re-arm), zcd
                                +-- drv: up-shifters and gate drivers on vmax -- MI MOI MB MGB MOB MD
  vmax_sel: vmax = max(VBATC, VOUTC) for the PMOS switch wells, the drivers, CP_O, CP_LD, ref_na
```

CP_O holds vO between 0.995 and 1.015 V and sends each harvest packet to VOUT or to VBAT. CP_MPP fires
a packet from CIN whenever vIN reaches VMPP (0.59 vS); each packet energizes L for tES (2.2 us) and
drains until the zero-current detector trips. When the load takes more than the source gives, vO falls
to CP_LD's trip (0.970 V) and battery assist starts: buck packets from VBAT, back to back while CP_LD
is low, held until CP_LD has stayed high for about 50 us.

## Results

Figures from the schematic (every analog block in transistors with estimated wire loads, the logic
as synthesised sg13g2 cells), each at the corner named. "CI" marks a figure that `signoff run
signoff/slcr.toml` makes on every landing (its spec/table.md); "hand run" marks one made with
`signoff sim signoff/slcr.toml BENCH --corner CORNER` or the same deck run alone, outside CI
(doc/benches.rst says why). Open rows and their reasons are in `signoff/pending`.

| row | limit | figure | where | status |
|---|---|---|---|---|
| tr_rise: tR+ after the 1 mA step | at most 25 us | not measured: back in the window 9.8 us after the step, until the run stops at 52.6 us | tt, schematic, hand run | open: the run stops mid-burst |
| vo_undershoot | at most 150 mV | 54 mV up to the stop | tt, schematic, hand run | open: the run stops mid-burst |
| vo_overshoot | at most 150 mV | 7 mV after the turn, up to the stop (the falling step is not reached) | tt, schematic, hand run | open: the run stops mid-burst |
| vo_low: lowest vO at 20 nA | at least 0.95 V | 0.993 V at vs 0.5 V; void at vs 0.15 V (its operating point did not converge) | tt, vs 0.15 / 0.5 V, schematic, hand run | open: static cannot finish in CI |
| vo_high: highest vO at 20 nA | at most 1.05 V | 1.017 V at vs 0.5 V; void at vs 0.15 V | tt, vs 0.15 / 0.5 V, schematic, hand run | open: static cannot finish in CI |
| vo_low_mismatch, vo_high_mismatch | as above, 4 samples | not run to their end | | open: static cannot finish in CI |
| harvest_corners: source power over its maximum | at least 80 % | 98.8 % at vs 0.5 V; void at vs 0.15 V | tt, vs 0.15 / 0.5 V, schematic, hand run | open: static cannot finish in CI |
| harvest_tt | at least 90 % | 98.7 % | tt, vs 0.5 V, schematic, CI | met |
| tes: harvest energize time | 1.4 to 3.2 us | 2.20 us (1.80 at ff_hot, 2.64 at ss_cold) | all corners, schematic, CI | met |
| i_ctl: controller current at 20 nA | at most 30 nA | 26.1 nA | tt, vs 0.5 V, schematic, CI | met |
| i_pd: controller current in power-down | at most 5 nA | 4.31 nA | tt, vs 0.5 V, schematic, CI | met |
| wake: release to vO settled | at most 1000 us | 171.7 us (vo0 1.0 V), 305.4 us (vo0 0.8 V) | tt, schematic, CI | open: start-up fails at ss_cold |
| ref_start | at most 1000 us | 2.63 us (1.47 to 4.49 over the corners) | all corners, schematic, CI | met |
| wake_charged_cin (own row, CIN at vS 0.5 V) | at most 1000 us | 171.7 / 305.4 us, vO peak 1.015 V | tt, schematic, CI | open: start-up fails at ss_cold |
| mpp_resume (own row) | at least 2 packets | 2 | tt, vs 0.5 V, schematic, CI | met |
| model_tr_rise, logic_bench, logic_reset, logic_slack, logic_route | | not built | | open |

![load step at tt](doc/plots/load_step_tt.png)

The load step at tt (schematic; `make demo`, which runs `signoff sim signoff/slcr.toml load_step
--corner tt` and doc/plot_load_step.py): CP_LD trips 9.5 us after the 20 nA to 1 mA step, the assist
bursts of buck packets hold vO between 0.961 and 1.008 V, and ngspice stops 52.6 us after the step
(signoff/pending).

The idle run also gives 0 assist entries and a lowest vO 23.9 mV above CP_LD's falling trip while
harvesting at vs 0.5 V. vmax_sel picks VBATC over the specification's range (vB 1.6 to 2.0 V, vO at most
1.05 V); it does not follow VOUTC above VBATC, a case outside that range.

## Set-up and use

The project needs, on the machine: ngspice 45, Yosys with `read_slang`, Python 3, GNU make, the IHP
SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off tool. The
last line that `signoff run` prints is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items, `signoff/pending`, which CI prints.

Two commands set up a fresh machine and run everything:

| command | what it does |
|---|---|
| `make demo` | builds the logic netlist, runs the load step at the typical corner (about an hour of CPU, doc/benches.rst) and plots vO, the inductor current and the comparator outputs to `doc/plots/load_step_tt.png` (installs matplotlib into `build/venv`) |
| `make check` | builds everything from source, runs the project's own tests, then `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |

While designing, `make sim BENCH=tes CORNER=tt` runs one bench at one corner.

## Files

| path | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `slcr.spice` is the top level |
| `rtl/` | the switching logic (`ctl.sv`), its synthesis script and the netlister to SPICE |
| `benches/` | ngspice decks, the board of off-die parts, and `measure.py` for the whole-circuit figures |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the open items |
| `tests/` | the project's own tests of its measurement and netlist code; `tests/cases/` their inputs |
| `doc/` | design review, failure notes, bench table, plots |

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

The figures below come from the last CI run's `signoff run signoff/slcr.toml` (its spec/table.md and
the runs' own printouts), with the
three drawn blocks (hcmp_n, hcmp_p, ref_na) simulated as their extracted netlists and every other
block in transistors from its schematic with estimated wire loads, the logic as synthesised sg13g2
cells. The drawn blocks' own rows come from `signoff run signoff/hcmp_n.toml`, `hcmp_p.toml` and
`ref_na.toml`, on the extracted netlists. doc/benches.rst says how each bench is cut short and what
it costs; `signoff/pending` lists every open item with its reason.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| tr_rise: tR+ after the 1 mA step | at most 25 us | 8.86 us | run stops | 9.29 us | open at ss_cold |
| vo_undershoot | at most 150 mV | 48.7 mV | run stops | 51.6 mV | open at ss_cold |
| vo_overshoot | at most 150 mV | 11.6 mV | run stops | 4.9 mV | open at ss_cold |
| vo_low: lowest vO at 20 nA (vS 0.15 / 0.5 V) | at least 0.95 V | 0.9703 / 0.9703 V | runs stop | 0.9697 / 0.9697 V | open at ss_cold |
| vo_high: highest vO at 20 nA (vS 0.15 / 0.5 V) | at most 1.05 V | 1.0171 / 1.0272 V | runs stop | 1.0133 / 1.0237 V | open at ss_cold |
| vo_low_mismatch, vo_high_mismatch (4 samples) | as above | 0.9663 to 1.0289 V where the samples end | most samples stop | 0.9657 to 1.0265 V | open |
| harvest_corners: source power over its maximum | at least 80 % | 91.4 / 98.0 % | runs stop | 91.8 / 98.1 % | open at ss_cold |
| harvest_tt | at least 90 % | 98.7 % | | | met |
| tes: harvest energize time | 1.4 to 3.2 us | 2.20 us | 2.65 us | 1.80 us | met |
| i_ctl: controller current at 20 nA | at most 30 nA | 27.8 nA | | | met |
| i_pd: controller current in power-down | at most 5 nA | 4.84 nA | | | met |
| wake: release to vO settled (vo0 0.8 / 1.0 V, 20 nA load) | at most 1000 us | 108.0 / 99.7 us | run stops / 224.0 us | 49.6 / 42.0 us | open at ss_cold |
| wake_charged_cin (vS 0.5 V, vo0 0.8 / 1.0 V, 20 nA load) | at most 1000 us | 108.0 / 99.7 us | 234.1 / 224.0 us | (the row wake) | met |
| ref_start, ref_start_voutc_low | at most 1000 us | 0.5 to 1.2 us over ramps, corners and VOUTC 0.8 / 1.0 V | | | met |
| mpp_resume (own row) | at least 2 packets | 2 | | | met |
| model_tr_rise: model's tR+ against the transistors' | at most 20 % | 1.34 % (8.74 against 8.86 us) | 1.93 % | 1.28 % | met |
| efficiency (stretch): CIN to vO at vS 0.5 V, model | at least 60 % | 75.7 % | 69.0 % | 79.1 % | met (stretch) |
| logic_bench: failed checks of the logic's bench (RTL and netlist) | 0 | 0 of 48,478 | | | met |
| logic_reset: outputs unknown after reset in Icarus | 0 | 0 of 13 | | | met |
| logic_slack: worst slack, slow and fast corners, 5 % derate | at least 0 ns | 3.66 ns | | | met |
| logic_route: routing violations | 0 | 0 | | | met |
| cp_ld_trip_fall (hcmp_n, extracted) | at least -30 mV | -8.93 mV | -8.77 mV | -9.37 mV | met |
| cp_mpp_trip_rise (hcmp_p, extracted) | within 30 mV | 1.19 mV | 1.36 mV | 0.58 mV | met |
| ref_na_start (ref_na, extracted) | at most 1000 us | 100.1 us | 227.4 us | 42.1 us | met |

At ss_cold the load step and the wake from 0.8 V stop with 'timestep too small' where the assist
hold's timer trips (doc/failures/slcr-ss-cold-assist-stops.md), and the static runs stop in the phase
that pulls vO onto CP_LD's trip; the cause is not found. The logic's own bench found MI turned on
behind MOI's back when the logic starts with CP_LD low; a turn-on of MI now runs until its gate is
sensed on (doc/failures/logic-mi-pulse-at-start.md). The full specification, figure by figure, with
the curves, is in doc/datasheet.rst.

![load step at tt](doc/plots/load_step_tt.png)

The load step at tt (`make demo`, which runs `signoff sim signoff/slcr.toml load_step --corner tt`
and doc/plot_load_step.py): CP_LD trips 8 us after the 20 nA to 1 mA step, vO's lowest is 0.951 V,
and the assist's buck packets, two each time CP_LD falls, hold vO between 0.967 and 0.995 V; after
the step back to 20 nA the assist ends when CP_LD has stayed high for its hold time.

| drawn block | layout | area | picture |
|---|---|---|---|
| hcmp_n (CP_O, CP_LD) | layout/hcmp_n.tcl | 48.3 x 45.9 um | doc/plots/hcmp_n_layout.png |
| hcmp_p (CP_MPP) | layout/hcmp_p.tcl | 33.7 x 28.1 um | doc/plots/hcmp_p_layout.png |
| ref_na | layout/ref_na.tcl | 81.7 x 144.1 um | doc/plots/ref_na_layout.png |

Each is drawn in Magic from the kit's device generators by `make layout`, passes the kit's KLayout
DRC with no error and matches its schematic in LVS (signoff's drawn checks).

## Set-up and use

The project needs, on the machine: ngspice 45, Yosys with `read_slang`, Magic and KLayout, Icarus
Verilog 13 (`iverilog`, `vvp`), OpenROAD and OpenSTA (`openroad`, `sta`) with OpenROAD-flow-scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3, GNU make and patch, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off tool. The
last line that `signoff run` prints is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items, `signoff/pending`, which CI prints.

Two commands set up a fresh machine and run everything:

| command | what it does |
|---|---|
| `make demo` | builds the logic netlist and the layouts, runs the load step at the typical corner (about 17 minutes of CPU, doc/benches.rst) and plots vO, the inductor current and the comparator outputs to `doc/plots/load_step_tt.png` (installs matplotlib into `build/venv`) |
| `make check` | builds everything from source, runs the project's own tests, then `signoff run` on every configuration in `signoff/`; this is what `.ci/run` calls |

While designing, `make sim BENCH=tes CORNER=tt` runs one bench at one corner; `make logic` runs the
logic's self-checking bench and its reset test (seconds), `make flow` takes the logic through the
kit's stock OpenROAD flow (about a minute). `make crossings` runs
each block bench and the whole-circuit wake and load step at the corner crossings that the
specification's ranges allow and writes doc/crossings.rst (hours of CPU, outside CI).

## Files

| path | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `slcr.spice` is the top level |
| `layout/` | one Magic script a drawn block (hcmp_n, hcmp_p, ref_na) and the picture renderer |
| `crossings/` | the configuration and script of `make crossings` |
| `rtl/` | the switching logic (`ctl.sv`), its synthesis script, the netlister to SPICE, the reset test (`reset_tb.sv`, `reset_test.py`) and the OpenROAD flow script (`flow.py`, `flow/`) |
| `model/` | the logic's environment for Icarus (`ctl_env.sv`: ctl's RTL with its timers and drivers as delays) and behavioural sg13g2 cell models |
| `benches/` | ngspice decks, the board of off-die parts, and `measure.py` for the whole-circuit figures |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the open items |
| `tests/` | the project's own tests of its measurement and netlist code, `tests/logic/` the logic's self-checking bench, `tests/faults/` the planted faults; `tests/cases/` the tests' inputs |
| `doc/` | design review, failure notes, bench table, plots |

# model: blk_timers gave no tES for a slow dly_es

## What failed
With dly_es's timing capacitor at twice its area (the planted fault of tests/faults), blk_timers
printed no t_es_s and the model bench would have stopped, where tes measures 4.24 us at tt.

## Cause
The deck held start high for 4 us. A cell slower than that was reset by start falling before done
rose, so the measure found no edge.

## Fix
start stays high for 8 us, three times the longest tES over the corners (2.65 us at ss_cold), and
the run lasts 18 us. With the fault the block run gives 4.244 us, and the model's t_es_ns and eff_pct
move with it.

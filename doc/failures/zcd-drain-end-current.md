# zcd: drains end 0.25 to 0.87 mA before zero (open)

## What failed
In the power-stage deck (schematic, real logic, drivers and zcd), the switch that ends a drain
opens with this current still in the inductor:

| drain | ss_cold | tt | ff_hot |
|---|---|---|---|
| harvest, to VOUT (MOB) | 0.32 mA | 0.66 mA | 0.87 mA |
| harvest, to VBAT (MB) | 0.29 mA | 0.39 mA | 0.60 mA |
| buck (MGB) | 0.25-0.27 mA | 0.55-0.56 mA | 0.68 mA |

No drain ends with reverse current. The damper carries what is left without taking the LX nodes
past their rails (pwr-damper-residual.md), but the inductor's remaining energy, 5 to 38 pJ, is lost
in it at the end of each harvest packet.

## Cause
The trip sits near 0.5 mA by design, so that a mismatch of 1 mV can never end a drain with reverse
current. It was placed ahead of a 30 to 60 ns chain to the switch, but the chain from zcd's output
through the logic and drv takes 3.4 to 6.2 ns. On a drain's ramp zcd itself trips between 0.31 and
0.90 mA. Its own delay differs by corner: slow and cold it trips late and low, fast and hot near
its static trip. Its bias current comes through rhigh from VOUTC, which is the likely reason; that
was not isolated in a run.

## Fix
Not made. A fixed delay on the harvest drain ends cannot help at every corner: it would have to
grow at ff_hot and shrink at ss_cold, which is the opposite of what an RC or a gate delay does. The
next step is a zcd whose bias does not follow the corner, so that its trip on a ramp can be
centred nearer +0.2 mA with the same 1 mV margin.

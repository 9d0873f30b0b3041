# layout: guard ring too narrow for its thick-oxide marker

## What failed
The first hcmp_p drawing failed TGO.f (ThickGateOx width 0.84 um against 0.86 um) along the top
side of the substrate guard ring around the NMOS row.

## Cause
The kit's ring generator draws a 0.3 um hv tap diffusion, and Magic grows the thick-oxide marker
0.27 um around it. Where a ring side runs more than 0.86 um from any device, nothing bridges the
marker, and it stays 0.84 um wide. Once the diffusion was widened, the NWell tie rings failed
NW.e1 instead: the NWell, drawn 0.77 um past the ring's centre line, enclosed the wider tie by
0.57 um against 0.62 um.

## Fix
Every ring and tap strap diffusion is 0.4 um wide (a 0.94 um marker), and the NWell of an
n-ring reaches 0.85 um past its centre line.

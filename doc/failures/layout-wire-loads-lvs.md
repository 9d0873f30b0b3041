# layout: LVS refused the schematics' wire loads

## What failed
signoff's LVS of hcmp_p stopped before matching: the schematic holds ideal elements, which can't
be drawn (XCw1 to XCw5).

## Cause
cells/hcmp_p.spice and cells/hcmp_n.spice carried their estimated wire loads as cparasitic
instances, which no layout can contain.

## Fix
The estimated wire loads of both cells are removed from their schematics (hcmp_p XCw1 to XCw5,
hcmp_n XCw1 to XCw6); the extracted netlists carry the drawn capacitance instead. Until the
whole-circuit configuration takes these layouts, it simulates the two schematics without those
22 fF (hcmp_p) and 26 fF (hcmp_n).

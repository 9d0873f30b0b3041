# ref_na: self-cascode core with one gate line had no operating point

## What failed
The first core put the triode device and the wide weak-inversion device of the beta multiplier on the same gate as the diode, all NMOS with the bulk at ground. In simulation it settled to zero current at every corner, or drifted with the start-up pulse.

## Cause
Transistors in series that share a gate and a bulk behave as one transistor with the summed length, in every inversion region. Both branches then scale alike with the gate voltage, so no current makes their ratio equal to the mirror ratio.

## Fix
A third branch: P4, a diode on its own gate line vgr, biases the triode device P3, and the PTAT pair P1/P2 sits on a separate line (pbias). Current now merges differently in the branches, and the operating point is set where P3 and P4 leave weak inversion (I ~ mu*Cox*UT^2).

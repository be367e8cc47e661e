# CI run

The whole of .ci/run was run once on a clean clone of main with the shared documents beside it, CI=true and an empty HOME, on the 8 cores of this machine, before the commit that adds this file. Every simulation in it is of the schematic.

| Item | Result |
|---|---|
| exit status | 0 |
| wall time | 2940 s (49 minutes) |
| unit and measurement tests | 141 passed |
| sign-off verdict | SIGNOFF OPEN, 20 of 31 spec items passed, every failing item on signoff/pending |
| notes | one operating point of the quadrature bench (a bisection step of mismatch sample 26 at ss_cold) converged only through ngspice's transient fallback, listed in signoff/pending |

The lock and wake transients ran first, and the refstop and refgap transients started about 24 minutes in, since the tool starts the rows' runs in their order and the project's rows follow the locked ones. The refstop bench, 320 us of whole-macro transient, ended the run.

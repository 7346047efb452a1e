Range mode doubled the cost of CI
=================================

The first CI run with the range mode and the rate scaling (commit 35d0a63) took 2793 s on 8 cores and 277 CPU-minutes, against 30 minutes and 150 CPU-minutes. The rows of the modes had doubled the channel runs, and every channel cycle cost about 1.5 times as much as before, because ten switches and the longer phase generator take 48 % more time to load the matrix (same time points and iterations, from ngspice's rusage of the channel bench at tt).

Each cut was checked against the longer run it replaced, on the waveforms of that CI run or by a rerun at tt:

- channel, 8 to 6 cycles: the sensitivity moved by at most 0.02 % at every corner and mode;
- offset, 5 to 3 cycles: the row's mean ± 3σ moved by 0.004 fF, one sample by at most 0.044 fF;
- start-up, 40 to 28 cycles: the same count at every corner, the last samples within 5 µV;
- INL, 2 cycles to 1 cycle a point after the first: at most 0.002 % FS, while a first point held 3 cycles in place of 4 moved it by up to 0.025 % FS and was not taken;
- settle, holds of 20 µs to five times the phase: tt moved from 0.0051 to 0.0056 % FS;
- the static benches of stability and noise, 3 cycles to 1.5 and 1 µs to 0.5 µs of hold: margins within 0.1°, noise within 0.2 %;
- the noise transient with KLU, switching to the sparse solver only for the small-signal runs: the noise results equal to 11 digits, the run 27 % shorter;
- noise_x2 at tt, ss_hot and ff_hot alone, because at 105 °C the cold corners are the same runs;
- the model's sine records in the low range alone, and the model fault aimed at the high-range row, whose runs skip them.

The CI run of commit 3a5b0e8 then took 1249 s and 136.3 CPU-minutes.

Seen in `.ci/run` on clean clones of commits 35d0a63, ea944cb, f0a27e9 and 3a5b0e8.

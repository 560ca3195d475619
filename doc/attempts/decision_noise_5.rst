Decision noise, attempt 5: a quieter preamplifier
=================================================

Change
   Attempt 4, with the preamplifier's first-stage tail at 200 uA in place of 100 uA (the comparator
   draws it only while calibrating), to lower the pair's noise sampled in the auto-zero state.

Run
   ``signoff sim signoff/farspan.toml comparator --corner ff_hot,ss_cold --samples 0 -j 2 --at
   taz=12u`` and ``--corner tt`` on the same copy with the tail change.

Result
   24.16 uV at ff_hot, 16.56 uV at ss_cold and 19.84 uV at tt against 24 uV (``.noise``
   estimates). The preamplifier pair fell only from 13.2 to 12.2 uV, because the loads and the
   later stages keep their share, while the static error at ss_cold rose to 0.091 LSB against its
   0.08 LSB limit. The change was taken back (commit 8951625).

Decision noise, attempt 3: one more slow settling cycle
=======================================================

Change
   Each bit gets four slow settling cycles in place of three, so the comparator releases its
   auto-zero 8 us after the fast phase instead of 6 us and DONE comes on cycle 128 (with the reset
   synchroniser's two cycles). The noise that the fast phase leaves on the held level decays for
   one more auto-zero time constant.

Run
   ``signoff sim signoff/farspan.toml comparator --corner ff_hot --samples 0 --at taz=12u`` on
   commit fa3a249, whose comparator is attempt 2's.

Result
   25.39 uV at ff_hot against 24 uV (``.noise`` estimate). The fast phase's memory fell from about
   4.0 to 1.8 uV, but the two samples of VOUT through the input filter (19.3 uV as a pair), the
   preamplifier (13.2 uV) and the filter resistor (9.2 uV) barely moved.

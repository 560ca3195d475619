Decision noise, attempt 4: a slower input filter with the longer settling
=========================================================================

Change
   Attempt 3's four slow cycles, and 13 kohm in place of 10 kohm in the comparator's input filter
   and its dummy, which narrows the band of VOUT's noise that each sample takes (2.6 us against
   2 us). The longer settling leaves the filter's lag after the trial steps within the static error
   row at ss_cold.

Run
   ``signoff sim signoff/farspan.toml comparator --corner ff_hot,ss_cold --samples 0 -j 2 --at
   taz=12u`` on a copy of commit afa5e2c with the filter change, which commit 774a1c5 then took
   into the design.

Result
   24.38 uV at ff_hot and 16.71 uV at ss_cold against 24 uV (``.noise`` estimates). At ff_hot the
   VOUT pair gives 17.5 uV, the preamplifier pair 13.2 uV, the filter pair 9.4 uV, the auto-zero
   switches 3.5 uV and the fast phase's memory 3.7 uV. The static error at ss_cold is 0.061 LSB
   against 0.08 LSB. This is the design kept, and 24.38 uV is the row's best figure at ff_hot.

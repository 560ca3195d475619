Decision noise, attempt 3: a slower input filter
================================================

Change weighed
   30 % more resistance in the comparator's input filter, which narrows the band of VOUT's noise
   that the two samples see.

Basis
   The ff_hot breakdown of attempt 2, in which the two VOUT samples (15.2 and 14.3 uV) dominate.
   No run of this change is kept, so its figures are estimates.

Result
   About 1.5 uV less at ff_hot, against twice the filter's lag after the trial steps at ss_cold,
   where the static error is already 0.040 LSB of the 0.08 LSB allowed. The change was not taken,
   and the row stays open at ff_hot with its best figure of 25.6 uV from attempt 2.

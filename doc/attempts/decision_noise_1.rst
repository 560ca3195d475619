Decision noise, attempt 1: auto-zero held over each bit
=======================================================

Change
   The comparator auto-zeros once per bit and holds that level over the bit's five decisions, with
   a two-cycle fast settling phase, input blanking after the ladder's step, offset-binary steering
   of the bit under calibration and a low-threshold pfet preamplifier with a full dummy input
   network (commit d66dd13, input network 200 pF and 100 pF in commit 4e755b5). The buffer was
   still the first cut's.

Run
   ``signoff sim signoff/farspan.toml comparator`` at tt and ff_hot on those commits.

Result
   28.3 uV at tt and 34.9 uV at ff_hot against 24 uV (``.noise`` estimates). A 450 pF input network
   gave 27.0 uV at tt, but the fast phase could not settle it. The first cut, which auto-zeroed
   before every decision, had given 47.5 uV at tt and 53.8 uV at ff_hot.

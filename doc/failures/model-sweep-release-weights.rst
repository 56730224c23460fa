Calibration sweep without the release steps
===========================================

What failed
   ``make model-calsweep`` with the parameters that the fit bench wrote in the CI run of
   commit 2c4c74f reported calibration in range up to 67.0 LSB at codes 0 to 61 at tt and
   slow, no offset above the range, and at fast it stopped at -3 LSB with "needs a negative
   pixel current".

Cause
   The sweep solved its weights for a dark current with the photodiodes at VRST. The fitted
   model releases them 11 to 18 mV higher (PIXEL_RELEASE and PIXEL_RELEASE_BACK), so every
   offset came out lower than asked. The DAC's raised zero current of 330 nA was also less
   than three LSB at fast (128 nA).

Fix
   The weights are solved with the photodiodes at VRST plus both release terms, as the
   search frames see them, and the zero current is 1 uA. The sweep then ends in range from
   0.0 to 63.5 LSB at every corner with CAL_ERR high on both sides, and the logic bench
   (release terms zero) is unchanged: 0 failures.

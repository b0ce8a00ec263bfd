# Buffer gain under mismatch

## Failure

In the first whole sign-off run with the buffer in the model, 21 of the linearity bench's 100 mismatch runs stopped with "math domain error", so the DNL and INL rows had no figure in those samples.

## Cause

The model takes the buffer's open-loop gain from the slope of VOUT against the input difference between the operating points at codes 86 and 938. Over that range the input common mode moves by 0.5 V, and under mismatch the input pair's common-mode error shifts the input difference by more than the 100 uV or so that the finite gain accounts for. The effective gain then comes out negative, and the bench took its logarithm to print it in dB.

## Fix

The model keeps the effective gain as it is, since the closed-loop gain 1 / (beta + 1/A) that it feeds is still right, and it rejects a parameter file only when the gain is zero or the closed-loop gain is not positive. The bench prints the signed inverse gain in ppm in every sample, and the gain in dB only where it is positive. Rerun offline on the 21 failed samples' probe files, every one solved, with an inverse gain of -4 to -55 ppm.

# Channel pulse against FFT off by a factor of 2

The first comparison of the transient pulse with the inverse FFT of S21 gave an error of 50%. The FFT used S21 as the transfer from the open-circuit source voltage, but with a matched source and load the far end sees half of the source voltage times S21.

The factor of one half is now part of the FFT pulse, and a test feeds a case where it is missing, which must fail.

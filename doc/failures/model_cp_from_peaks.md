# Model with Cp from the tank's peaks, 4.7 MHz from the transistors

The first model bench took Cp from the tank's two AC peaks, as the steps bench does, and fitted Cs0 and kI to kicked runs at codes 0, 21, 42 and 63. Kicked runs of 7.5 ns on the extracted core, read over their last 10 cycles, were made at the eight agreement codes (4, 12, 20, 28, 35, 43, 51 and 59) at typical, slow_cold and fast_cold. At slow_cold the model then stood 4.67 MHz below the transistors at code 28, and 3.54 MHz at typical, against the 5 MHz of model_agreement. The error is a bow that follows the swing across the band (1.11 V at code 0, 0.95 V at code 42, 0.98 V at code 63 at slow_cold), for which the form has no term. Fitting more codes only spreads the bow, and six codes left 5.29 MHz at code 28.

Cp is now fitted with Cs0 and kI, as the plan sets it (Cp, Cs0, kI, kv and kt from transistor runs). The fitted Cp is an effective primary that also carries the pull of the swing, about 275 fF at slow_cold against 156 fF from the peaks, and Cs0 becomes an offset of about -75 fF on a secondary of about 600 fF. The fit therefore requires Cp and the whole secondary to be positive, not Cs0, and judges the uncertainty of Cs0 against the secondary at mid-code. On the same runs the fitted model stood within 1.03 MHz of the transistors at slow_cold and 0.41 MHz at typical. The determinism checks still refuse runs bunched at one end of the range (pytest case of codes 20 to 26).

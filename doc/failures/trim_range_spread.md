# Trim range short at the fast corners

The bank was sized for a frequency spread of about 3.3 % between the slow and fast corners at a fixed code. The lo bench measures about 9 % from slow_hot to fast_cold: at code 63 the frequency is 5.32 GHz at slow_hot, 5.55 GHz at typical and 5.81 GHz at fast_cold. Nearly all of the tank capacitance is MIM, which moves by 10 % each way between the cap corners, and the frequency follows it by about 5 % each way.

At the slow corners code 0 still runs above 6.30 GHz (6.35 GHz at slow_hot), but at the fast corners code 63 stays above 5.70 GHz. With 63 equal units the range ratio f(0)/f(63) and the largest step are tied together: the range needed with this spread, about 1.22, would put the code-0 step at the fast corners near 28 MHz, above the 25 MHz row. The row stays open, with its measured values, until the corner work settles it.

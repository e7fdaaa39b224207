# Kicked runs that started from code 0

The first 64-code sweep of the settled swing (swing_settled bench, 16 ns from a kick) read a swing that was still moving by 3 % at codes 16 to 31 and by 60 % at codes 32 and above. The macro's drive set the code bits 0.3 ns after the start of the run, so the operating point was that of code 0. A bit that turns on while its plates still sit at vcm has a gate-source voltage of only vdd minus 0.7 V, and its plates then discharge through the 40 um rhigh resistors for tens of ns, with the tank loaded by the half-open switches meanwhile.

The code is now set before enable, as the trim logic sets it in the macro, so every run starts from the operating point of its own code. The swing then settles within 0.5 % by 16 ns.

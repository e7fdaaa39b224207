# Model parameter files without the corner's own conditions

The first parameter files of the model bench gave the range of the fit's supplies and temperatures (for fast_hot, 1.20 V to 1.32 V and 27 C to 85 C) but not the corner's own conditions. lo6g_model and lo6g.fit took the first value of each range as the default, so the logic bench, which loads each corner's file without plusargs, searched the fast corners' models at 1.20 V instead of 1.32 V and the hot corners' at 27 C instead of 85 C. The model bench itself was not touched, because it passes +lo6g_vdd and +lo6g_temperature.

The file now holds a line `conditions VDD T`, written by the model bench, and both the SystemVerilog model and lo6g.fit take their defaults from it (pytest case test_conditions_round_trip). With it, the logic bench's corner searches find the same codes as the model bench's searches (27, 18, 17, 39 and 38 from typical to fast_hot).

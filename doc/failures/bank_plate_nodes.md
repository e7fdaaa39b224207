# Bank plates joined in the schematic only

LVS of the first drawn lo_trim_bank failed because the schematic joined the bottom plates of all units of one bit (plate_p{bit} and plate_n{bit}), while every drawn tile has plates of its own, joined to the bit only through its two rhigh resistors. The two circuits differ only in wires that carry no current at the operating point, but netgen matches nets, not behaviour.

xschem/make_trim_bank.py now gives each unit its own plate nodes, plate_p{bit}_{unit} and plate_n{bit}_{unit}, and LVS matches. Benches that probe a plate name the first unit of a bit, for example plate_p5_0.

# Prescaler edge count blind to slips

The first edge count in the prescaler bench counted div_out rising edges in a window of 16 times 200 tank cycles. A divider that slips a few tank cycles still puts 200 edges in such a window, so a 12-period hand run that divided by 16.42 at slow_hot and 7.6 GHz read a count error of 0.

The bench now counts the tank cycles between the first and the last counted edge and subtracts 16 for each edge in between. The same run reads a count error of 5, and one that divided by 12.6 reads -41.

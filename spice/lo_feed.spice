* lo_feed: the series inductance and resistance a side of a block's wiring, as
* python/lo6g/inductance.py estimates them from the drawn cell
.subckt lo_feed p n p_block n_block l=1p r=0.1
lp p p_wire {l}
rp p_wire p_block {r}
ln n n_wire {l}
rn n_wire n_block {r}
.ends lo_feed

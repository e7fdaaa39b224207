* lo6g divide-by-16 prescaler
.include lo_div2.spice

* Frequency-only benches load the tank with this input stage alone, so everything the
* secondary sees stays in it.
.subckt lo_prescaler_input inp inn stage1p stage1n vbn vcm vdd vss

* input coupling, about 38 fF for 0.35 V peak at the clock gates
XCinp inp clockp cap_cmim w=5u l=5u m=1
XCinn inn clockn cap_cmim w=5u l=5u m=1
* clock bias to vcm, about 5.3 kohm
XRclockp clockp vcm vss rppd w=0.5u l=10u b=0 m=1
XRclockn clockn vcm vss rppd w=0.5u l=10u b=0 m=1

Xstage1 clockp clockn stage1p stage1n vbn vdd vss lo_div2_large

* wiring estimate
Cclockp clockp vss 3f
Cclockn clockn vss 3f
.ends

.subckt lo_prescaler inp inn vbn vcm div_out vdd vss
Xinput inp inn stage1p stage1n vbn vcm vdd vss lo_prescaler_input
Xstage2 stage1p stage1n stage2p stage2n vbn vdd vss lo_div2_medium
Xstage3 stage2p stage2n stage3p stage3n vbn vdd vss lo_div2_small
Xstage4 stage3p stage3n stage4p stage4n vbn vdd vss lo_div2_small
Xoutput stage4p stage4n div_out vbn vdd vss lo_div_out

* wiring estimate
Cstage1p stage1p vss 3f
Cstage1n stage1n vss 3f
Cstage2p stage2p vss 3f
Cstage2n stage2n vss 3f
Cstage3p stage3p vss 3f
Cstage3n stage3n vss 3f
Cstage4p stage4p vss 3f
Cstage4n stage4n vss 3f
Cdiv_out div_out vss 5f
.ends

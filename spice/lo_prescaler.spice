* lo6g divide-by-16 prescaler
.include lo_div2.spice

* Frequency-only benches load the tank with this input stage alone, so everything the
* secondary sees stays in it. Nothing inside uses vcm any more; the port stays while the
* macro and the tank benches connect it.
.subckt lo_prescaler_input inp inn stage1p stage1n vbn vcm vdd vss

* input coupling, about 38 fF for 0.35 V peak at the clock gates
XCinp inp clockp cap_cmim w=5u l=5u m=1
XCinn inn clockn cap_cmim w=5u l=5u m=1
* clock bias, about 5.3 kohm
XRclockp clockp clock_bias vss rppd w=0.5u l=10u b=0 m=1
XRclockn clockn clock_bias vss rppd w=0.5u l=10u b=0 m=1

* Clock common mode at 0.85 vdd from a divider.
* At vcm the first-stage tails sat at 0.09 V at slow_hot.
XRbiastop vdd clock_bias vss rppd w=0.5u l=6.7u b=0 m=1
XRbiasbottom clock_bias vss vss rppd w=0.5u l=38u b=0 m=1
* decoupling
XCbias clock_bias vss cap_cmim w=10u l=10u m=1

* First-stage tail bias. A tail unit on vbn needs 0.22 V at slow_hot, more than the
* stack leaves it at 1.08 V, so the first stage copies vbn into four units in
* parallel and its tails run at a quarter of the unit current.
XMcopy mirror vbn vss vss sg13_lv_nmos w=5u l=0.26u ng=1 m=1
* wide, so the copy's drain stays above 0.4 V at slow corners
XMmirrorin mirror mirror vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1
XMmirrorout vtail mirror vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1
* four units
XMdiode vtail vtail vss vss sg13_lv_nmos w=20u l=0.26u ng=4 m=1
* decoupling
XCtail vtail vss cap_cmim w=10u l=10u m=1

Xstage1 clockp clockn stage1p stage1n vtail vdd vss lo_div2_large

* wiring estimate
xwire_clockp clockp vss cparasitic c=3f
xwire_clockn clockn vss cparasitic c=3f
.ends

.subckt lo_prescaler inp inn vbn vcm div_out vdd vss
Xinput inp inn stage1p stage1n vbn vcm vdd vss lo_prescaler_input
Xstage2 stage1p stage1n stage2p stage2n vbn vdd vss lo_div2_medium
Xstage3 stage2p stage2n stage3p stage3n vbn vdd vss lo_div2_small
Xstage4 stage3p stage3n stage4p stage4n vbn vdd vss lo_div2_small
Xoutput stage4p stage4n div_out vbn vdd vss lo_div_out

* wiring estimate
xwire_stage1p stage1p vss cparasitic c=3f
xwire_stage1n stage1n vss cparasitic c=3f
xwire_stage2p stage2p vss cparasitic c=3f
xwire_stage2n stage2n vss cparasitic c=3f
xwire_stage3p stage3p vss cparasitic c=3f
xwire_stage3n stage3n vss cparasitic c=3f
xwire_stage4p stage4p vss cparasitic c=3f
xwire_stage4n stage4n vss cparasitic c=3f
* div_out's wire is the macro's route to its pin, in lo6g.spice
.ends

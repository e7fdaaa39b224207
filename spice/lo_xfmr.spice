* Lumped tank transformer after Cao et al., "Frequency-independent equivalent-circuit model for
* on-chip spiral inductors" (IEEE JSSC, 2003), in the form of Patra et al., "Characterization and
* Analysis of On-Chip Microwave Passive Components at Cryogenic Temperatures" (IEEE JEDS, 2020), Section IV-A.
* Dots on p1 and s1: driving p1 positive drives s1 positive.
.subckt lo_xfmr p1 p2 pct s1 s2 sct sub

* TopMetal2, 3800 ppm/K (SG13G2 Process Specification, Section 2.13)
.model winding r tc1=3.8e-3 tnom=27
* skin part, half the metal coefficient
.model skin r tc1=1.9e-3 tnom=27

* primary, drains
* halves 424.8p fitted to 1.25 nH differential at 6 GHz
* series 0.812 and skin 1.015 fitted to Q 15 at 6 GHz
* skin branch corner 5 GHz
r_p1 p1 p1_dc 0.812 winding
r_p1_skin p1_dc p1_l 1.015 skin
l_p1_skin p1_dc p1_l 32.3p
l_p1 p1_l pct 424.8p
l_p2 pct p2_l 424.8p
r_p2_skin p2_l p2_dc 1.015 skin
l_p2_skin p2_l p2_dc 32.3p
r_p2 p2_dc p2 0.812 winding

* secondary, gates
* halves 364.3p fitted to 1.07 nH differential at 6 GHz
* series 0.705 and skin 0.882 fitted to Q 15 at 6 GHz
* skin branch corner 5 GHz
r_s1 s1 s1_dc 0.705 winding
r_s1_skin s1_dc s1_l 0.882 skin
l_s1_skin s1_dc s1_l 28.1p
l_s1 s1_l sct 364.3p
l_s2 sct s2_l 364.3p
r_s2_skin s2_l s2_dc 0.882 skin
l_s2_skin s2_l s2_dc 28.1p
r_s2 s2_dc s2 0.705 winding

* halves of one winding share their turns
k_p l_p1 l_p2 0.4
k_s l_s1 l_s2 0.4

* symmetric interleave, fitted to km 0.72 at 6 GHz
k_p1_s1 l_p1 l_s1 0.512
k_p1_s2 l_p1 l_s2 0.512
k_p2_s1 l_p2 l_s1 0.512
k_p2_s2 l_p2 l_s2 0.512

* underpass and same-winding turns
c_p_turn p1 p2 8f
c_s_turn s1 s2 8f

* interwinding, adjacent in-phase traces
c_ov1 p1 s1 12f
c_ov2 p2 s2 12f

* oxide, a quarter of about 64 fF at each end and half at the tap
* substrate scaled by oxide area from Table 2 of the cited study, room temperature
c_p1_ox p1 p1_sub 16f
r_p1_sub p1_sub sub 3.9k
c_p1_sub p1_sub sub 6f
c_p2_ox p2 p2_sub 16f
r_p2_sub p2_sub sub 3.9k
c_p2_sub p2_sub sub 6f
c_pct_ox pct pct_sub 32f
r_pct_sub pct_sub sub 1.95k
c_pct_sub pct_sub sub 12f

* oxide, a quarter of about 56 fF at each end and half at the tap
c_s1_ox s1 s1_sub 14f
r_s1_sub s1_sub sub 4.4k
c_s1_sub s1_sub sub 5.3f
c_s2_ox s2 s2_sub 14f
r_s2_sub s2_sub sub 4.4k
c_s2_sub s2_sub sub 5.3f
c_sct_ox sct sct_sub 28f
r_sct_sub sct_sub sub 2.2k
c_sct_sub sct_sub sub 10.6f

.ends lo_xfmr

.subckt cclk_bank bp bn hp hn trim0 trim1 trim2 trim3 vbn gnd

* side p couples bn onto hp, side n bp onto hn
* each bit is mim, lv switch, mim; its midpoints rest at 0 V so a 1.2 V gate turns the
* switch on without stressing it, and each leaks to gnd through a long hv nmos held on
* from vbn (about 250 kohm) so that a supply ramp cannot leave an off unit charged
* the leakers' gates load the midpoints, so every part of a unit scales with its bit:
* mim area, switch width and leaker width double from bit to bit (mim sides trimmed for
* the fringe), which keeps the steps binary at about 0.54 fF

* fixed part, a single mim sized for the mismatch samples rather than the nominal null:
* mismatch moves the null up by as much as seven codes, so the nominal null sits low, at code
* 0011 with every block extracted
xfp bn hp cap_cmim w=2.07u l=2.07u
xfn bp hn cap_cmim w=2.07u l=2.07u

* bit 0
xcap0 bn mpa0 cap_cmim w=1.25u l=1.25u
xswp0 mpa0 trim0 mpb0 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xcbp0 mpb0 hp cap_cmim w=1.25u l=1.25u
xlap0 mpa0 vbn gnd gnd sg13_hv_nmos w=0.3u l=6u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xlbp0 mpb0 vbn gnd gnd sg13_hv_nmos w=0.3u l=6u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xcan0 bp mna0 cap_cmim w=1.25u l=1.25u
xswn0 mna0 trim0 mnb0 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xcbn0 mnb0 hn cap_cmim w=1.25u l=1.25u
xlan0 mna0 vbn gnd gnd sg13_hv_nmos w=0.3u l=6u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xlbn0 mnb0 vbn gnd gnd sg13_hv_nmos w=0.3u l=6u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* bit 1
xcap1 bn mpa1 cap_cmim w=1.82u l=1.82u
xswp1 mpa1 trim1 mpb1 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xcbp1 mpb1 hp cap_cmim w=1.82u l=1.82u
xlap1 mpa1 vbn gnd gnd sg13_hv_nmos w=0.6u l=6u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xlbp1 mpb1 vbn gnd gnd sg13_hv_nmos w=0.6u l=6u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xcan1 bp mna1 cap_cmim w=1.82u l=1.82u
xswn1 mna1 trim1 mnb1 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xcbn1 mnb1 hn cap_cmim w=1.82u l=1.82u
xlan1 mna1 vbn gnd gnd sg13_hv_nmos w=0.6u l=6u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xlbn1 mnb1 vbn gnd gnd sg13_hv_nmos w=0.6u l=6u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* bit 2
xcap2 bn mpa2 cap_cmim w=2.63u l=2.63u
xswp2 mpa2 trim2 mpb2 gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xcbp2 mpb2 hp cap_cmim w=2.63u l=2.63u
xlap2 mpa2 vbn gnd gnd sg13_hv_nmos w=1.2u l=6u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xlbp2 mpb2 vbn gnd gnd sg13_hv_nmos w=1.2u l=6u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xcan2 bp mna2 cap_cmim w=2.63u l=2.63u
xswn2 mna2 trim2 mnb2 gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xcbn2 mnb2 hn cap_cmim w=2.63u l=2.63u
xlan2 mna2 vbn gnd gnd sg13_hv_nmos w=1.2u l=6u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xlbn2 mnb2 vbn gnd gnd sg13_hv_nmos w=1.2u l=6u ng=1 ad=0.36p as=0.36p pd=3u ps=3u

* bit 3
xcap3 bn mpa3 cap_cmim w=3.76u l=3.76u
xswp3 mpa3 trim3 mpb3 gnd sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u
xcbp3 mpb3 hp cap_cmim w=3.76u l=3.76u
xlap3 mpa3 vbn gnd gnd sg13_hv_nmos w=2.4u l=6u ng=1 ad=0.72p as=0.72p pd=5.4u ps=5.4u
xlbp3 mpb3 vbn gnd gnd sg13_hv_nmos w=2.4u l=6u ng=1 ad=0.72p as=0.72p pd=5.4u ps=5.4u
xcan3 bp mna3 cap_cmim w=3.76u l=3.76u
xswn3 mna3 trim3 mnb3 gnd sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u
xcbn3 mnb3 hn cap_cmim w=3.76u l=3.76u
xlan3 mna3 vbn gnd gnd sg13_hv_nmos w=2.4u l=6u ng=1 ad=0.72p as=0.72p pd=5.4u ps=5.4u
xlbn3 mnb3 vbn gnd gnd sg13_hv_nmos w=2.4u l=6u ng=1 ad=0.72p as=0.72p pd=5.4u ps=5.4u

.ends cclk_bank

.subckt skew_trim ap an s4 s3 s2 s1 s0 isk vbn vcc gnd

* a code above 10000 sinks more from ap than from an, so ckt - ckh falls: its falling crossing
* comes earlier and its rising crossing later, and channel b samples later after channel a;
* a code below 10000 moves channel b earlier

* reference, 30 uA in three 4 um fingers, so two fingers make the 20 uA lsb
* the lsb is 20 uA rather than 15 uA, because the limited crossing slope is near 55 mV/ps
* l = 2 um on every sink, because at 1 um a copy moves 4 % per 0.1 V of drain, and the drains
* on ap fall 0.07 V from code 10000 to 11111
xmd isk isk gnd gnd sg13_lv_nmos w=12u l=2u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xcd isk gnd cap_cmim w=10u l=10u

* cascodes, gates on vbn, so no lv node below them rises above vbn at any time
* both are always connected, so ap and an carry the same capacitance
* 48 um carries 0.62 mA at code 11111 and leaves 0.3 V for the switch and sink at every corner
xcp ap vbn sp gnd sg13_hv_nmos w=48u l=0.45u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xcn an vbn sn gnd sg13_hv_nmos w=48u l=0.45u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* fixed 16 lsb on an
xmf sn isk gnd gnd sg13_lv_nmos w=128u l=2u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u

* switched sinks on ap, one instance a bit
xm0 d0 isk gnd gnd sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm1 d1 isk gnd gnd sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xm2 d2 isk gnd gnd sg13_lv_nmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xm3 d3 isk gnd gnd sg13_lv_nmos w=64u l=2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xm4 d4 isk gnd gnd sg13_lv_nmos w=128u l=2u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u

* switches, 2 um a lsb for about 15 mV of drop at vddl = 1.08 V
xs0 sp s0 d0 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs1 sp s1 d1 gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs2 sp s2 d2 gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xs3 sp s3 d3 gnd sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xs4 sp s4 d4 gnd sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

.ends skew_trim

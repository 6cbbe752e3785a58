.subckt skew_trim ap an s4 s3 s2 s1 s0 isk vbn vcc gnd

* a code above 10000 sinks more from ap than from an, so ckt - ckh falls: its falling crossing
* comes earlier and its rising crossing later, and channel b samples later after channel a;
* a code below 10000 moves channel b earlier

* reference, 30 uA in three 4 um fingers, the lsb
* the lsb is 30 uA rather than 15 uA, because the limited crossing slope is near 55 mV/ps and the
* channels' skew from mismatch reached 1.05 ps on five samples, which a 20 uA lsb barely covered
* l = 2 um on every sink, because at 1 um a copy moves 4 % per 0.1 V of drain, and the drains
* on ap fall 0.07 V from code 10000 to 11111
xmd isk isk gnd gnd sg13_lv_nmos w=12u l=2u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xcd isk gnd cap_cmim w=10u l=10u

* cascodes, gates on vbn, so no lv node below them rises above vbn at any time
* both are always connected, so ap and an carry the same capacitance
* 72 um carries 0.93 mA at code 11111 and leaves the switch and sink their room at every corner
xcp ap vbn sp gnd sg13_hv_nmos w=72u l=0.45u ng=12 ad=13.68p as=16.38p pd=76.56u ps=95.46u
xcn an vbn sn gnd sg13_hv_nmos w=72u l=0.45u ng=12 ad=13.68p as=16.38p pd=76.56u ps=95.46u

* fixed 16 lsb on an
xmf sn isk gnd gnd sg13_lv_nmos w=192u l=2u ng=48 ad=36.48p as=38.28p pd=210.3u ps=223.2u

* switched sinks on ap, one instance a bit
xm0 d0 isk gnd gnd sg13_lv_nmos w=12u l=2u ng=3 ad=2.28p as=4.08p pd=13.14u ps=26.04u
xm1 d1 isk gnd gnd sg13_lv_nmos w=24u l=2u ng=6 ad=4.56p as=6.36p pd=26.28u ps=39.18u
xm2 d2 isk gnd gnd sg13_lv_nmos w=48u l=2u ng=12 ad=9.12p as=10.92p pd=52.56u ps=65.46u
xm3 d3 isk gnd gnd sg13_lv_nmos w=96u l=2u ng=24 ad=18.24p as=20.04p pd=105.1u ps=118u
xm4 d4 isk gnd gnd sg13_lv_nmos w=192u l=2u ng=48 ad=36.48p as=38.28p pd=210.3u ps=223.2u

* switches, 3 um a lsb for about 15 mV of drop at vddl = 1.08 V
xs0 sp s0 d0 gnd sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=7.02u ps=7.02u
xs1 sp s1 d1 gnd sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=13.02u ps=13.02u
xs2 sp s2 d2 gnd sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.28p as=4.08p pd=13.14u ps=26.04u
xs3 sp s3 d3 gnd sg13_lv_nmos w=24u l=0.13u ng=3 ad=4.56p as=8.16p pd=25.14u ps=50.04u
xs4 sp s4 d4 gnd sg13_lv_nmos w=48u l=0.13u ng=6 ad=9.12p as=12.72p pd=50.28u ps=75.18u

.ends skew_trim

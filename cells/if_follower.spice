* IF output followers
.subckt if_follower in_p in_n out_p out_n vg_fol vcc gnd

* four Nx=2 instances a side keep 3.3 mA well below the high-injection knee and average their area draws
XQpa vcc in_p out_p gnd npn13G2 Nx=2
XQpb vcc in_p out_p gnd npn13G2 Nx=2
XQpc vcc in_p out_p gnd npn13G2 Nx=2
XQpd vcc in_p out_p gnd npn13G2 Nx=2
XQna vcc in_n out_n gnd npn13G2 Nx=2
XQnb vcc in_n out_n gnd npn13G2 Nx=2
XQnc vcc in_n out_n gnd npn13G2 Nx=2
XQnd vcc in_n out_n gnd npn13G2 Nx=2

* cross-coupled pull-down, 6 mA steered between the sides
* Each side's pull-down follows the other output, so the side going down sinks the load current and the
* followers keep a nearly constant current. It is DC coupled, so a trim step settles at the gain it starts with.
XQspa out_p out_n sp gnd npn13G2 Nx=2
XQspb out_p out_n sp gnd npn13G2 Nx=2
XQsna out_n out_p sn gnd npn13G2 Nx=2
XQsnb out_n out_p sn gnd npn13G2 Nx=2
* 100 ohm between the emitters keeps the pair's negative resistance above the load's
XRs sp sn gnd rppd w=4u l=1.27u b=0
* 3 mA sinks, 30 times the 100 uA reference, at 0.3 V of drain under the emitters at slow, -20 C
XMSp sp vg_fol gnd gnd sg13_hv_nmos w=240u l=0.5u ng=24 as=40.8p ad=40.8p ps=290u pd=290u
XMSn sn vg_fol gnd gnd sg13_hv_nmos w=240u l=0.5u ng=24 as=40.8p ad=40.8p ps=290u pd=290u

* 0.3 mA standing sinks
XMNp out_p vg_fol gnd gnd sg13_hv_nmos w=24u l=0.5u ng=3 as=4.08p ad=4.08p ps=29.4u pd=29.4u
XMNn out_n vg_fol gnd gnd sg13_hv_nmos w=24u l=0.5u ng=3 as=4.08p ad=4.08p ps=29.4u pd=29.4u

* wire loads
Cw1 out_p gnd 20f
Cw2 out_n gnd 20f
Cw3 sp gnd 10f
Cw4 sn gnd 10f
.ends if_follower

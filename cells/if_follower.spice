* IF output followers
.subckt if_follower in_p in_n out_p out_n vg_fol vcc gnd

* Nx=8 keeps 2.5 mA well below the high-injection knee
* At Nx=4 the HBT corner moved the gain into 50 ohm from 0.69 to 0.76, and the trim step with it.
XQp vcc in_p out_p gnd npn13G2 Nx=8
XQn vcc in_n out_n gnd npn13G2 Nx=8
* 2.5 mA sinks, 25 times the 100 uA reference
XMNp out_p vg_fol gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10 as=17p ad=17p ps=121u pd=121u
XMNn out_n vg_fol gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10 as=17p ad=17p ps=121u pd=121u

* wire loads
Cw1 out_p gnd 20f
Cw2 out_n gnd 20f
.ends if_follower

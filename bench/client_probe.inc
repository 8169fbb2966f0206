* CLIENT COPIES
* One finger of M1 and one of M4 at the client's own terminal voltages give the window's VDSAT on an
* extracted client too, where the devices have no name. Their terminals are voltage copies, so the
* client and the supply carry none of their current or charge.
epair_drain pair_drain 0 xota.mirror 0 1
epair_gate pair_gate 0 inp 0 1
epair_source pair_source 0 tail 0 1
xpair_copy pair_drain pair_gate pair_source 0 sg13_lv_nmos w=7.4u l=2.9u ng=1 m=1
eload_drain load_drain 0 out 0 1
eload_gate load_gate 0 xota.mirror 0 1
eload_source load_source 0 vdd 0 1
xload_copy load_drain load_gate load_source load_source sg13_lv_pmos w=5u l=1u ng=1 m=1

* Next stage of ALIVE, the controller's input gate
xalive_p alive_b alive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xalive_n alive_b alive 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

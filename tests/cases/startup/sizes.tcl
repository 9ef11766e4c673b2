# sizes file for the start-up script's tests: one corner at 5 uA
set ccii_sizes {
    MN2 {model sg13_hv_nmos w 1 l 1 nf 1}
}
set ccii_rb {units 1 w 0.5 l 1}
set ccii_currents {i_ref 5e-6 i_b 10e-6 i_q 2e-5 i_cascode 2.5e-6}
set ccii_offset 0
set ccii_iref_corners {
    tt_27 5e-6
}

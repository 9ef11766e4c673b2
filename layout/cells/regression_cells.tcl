# Primitive regression set: each cell is signed off on its own

set regression_cells {
    {dp_n_w2_l1_f2      diffpair {device sg13_hv_nmos w 2   l 1    fingers 2 dummies 1}}
    {dp_n_w5_l2_f4      diffpair {device sg13_hv_nmos w 5   l 2    fingers 4 dummies 2}}
    {dp_n_w0p3_l0p45_f2 diffpair {device sg13_hv_nmos w 0.3 l 0.45 fingers 2 dummies 1}}
    {dp_p_w2_l1_f2      diffpair {device sg13_hv_pmos w 2   l 1    fingers 2 dummies 1}}
    {dp_p_w5_l2_f4      diffpair {device sg13_hv_pmos w 5   l 2    fingers 4 dummies 2}}
    {dp_p_w0p3_l0p4_f4  diffpair {device sg13_hv_pmos w 0.3 l 0.4  fingers 4 dummies 1}}
}

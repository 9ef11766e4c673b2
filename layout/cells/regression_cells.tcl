# Primitive regression set: each cell is signed off on its own

set regression_cells {
    {dp_n_w2_l1_f2      diffpair   {device sg13_hv_nmos w 2   l 1    fingers 2 dummies 1}}
    {dp_n_w5_l2_f4      diffpair   {device sg13_hv_nmos w 5   l 2    fingers 4 dummies 2}}
    {dp_n_w0p3_l0p45_f2 diffpair   {device sg13_hv_nmos w 0.3 l 0.45 fingers 2 dummies 1}}
    {dp_p_w2_l1_f2      diffpair   {device sg13_hv_pmos w 2   l 1    fingers 2 dummies 1}}
    {dp_p_w5_l2_f4      diffpair   {device sg13_hv_pmos w 5   l 2    fingers 4 dummies 2}}
    {dp_p_w0p3_l0p4_f4  diffpair   {device sg13_hv_pmos w 0.3 l 0.4  fingers 4 dummies 1}}

    {mr_n_1to1          mirror     {device sg13_hv_nmos wref 2 wout 2   l 1 fingers 2 ratio 1 pattern row dummies 1}}
    {mr_n_1to4          mirror     {device sg13_hv_nmos wref 1 wout 1   l 1 fingers 2 ratio 4 pattern row dummies 1}}
    {mr_n_1to3_2d       mirror     {device sg13_hv_nmos wref 1 wout 1   l 1 fingers 2 ratio 3 pattern 2d rows 2 dummies 1}}
    {mr_n_0p95          mirror     {device sg13_hv_nmos wref 2 wout 1.9 l 1 fingers 2 ratio 1 pattern row dummies 1}}
    {mr_p_1to1          mirror     {device sg13_hv_pmos wref 2 wout 2   l 1 fingers 2 ratio 1 pattern row dummies 1}}
    {mr_p_1to4          mirror     {device sg13_hv_pmos wref 1 wout 1   l 1 fingers 2 ratio 4 pattern row dummies 1}}
    {mr_p_1to3_2d       mirror     {device sg13_hv_pmos wref 1 wout 1   l 1 fingers 2 ratio 3 pattern 2d rows 2 dummies 1}}
    {mr_p_0p95          mirror     {device sg13_hv_pmos wref 2 wout 1.9 l 1 fingers 2 ratio 1 pattern row dummies 1}}

    {iso_n              iso_nmos   {w 1 l 1 isolate yes}}

    {ar_n_cc            unit_array {unit sg13_hv_nmos w 2   l 1     map {ABBA BAAB} dummies 1}}
    {ar_r_cc            unit_array {unit rppd         w 0.5 l 3.665 map {ABBA BAAB} dummies 1 connect series}}
    {ar_n_cc_1p9        unit_array {unit sg13_hv_nmos w 2   l 1     map {ABBA BAAB} dummies 1 widths {B 1.9}}}

    {fg_n_w2_l1_f5      fingers    {device sg13_hv_nmos w 2   l 1    fingers 5 rows 1}}
    {fg_n_w1_l0p45_f6_r2 fingers   {device sg13_hv_nmos w 1   l 0.45 fingers 6 rows 2}}
    {fg_p_w2_l1_f7_r3   fingers    {device sg13_hv_pmos w 2   l 1    fingers 7 rows 3}}
    {fg_p_w0p5_l10_f1   fingers    {device sg13_hv_pmos w 0.5 l 10   fingers 1 rows 1}}
}

# Parameter cases for the common-centroid mirror: name, outcome, parameters, message pattern

set mirror_cases {
    {wref_least       draw   {device sg13_hv_nmos wref 0.3    wout 0.3    l 1     fingers 2 ratio 1 pattern row dummies 1} ""}
    {wref_below       refuse {device sg13_hv_nmos wref 0.295  wout 0.3    l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'wref' = 0.295 um is outside the sg13_hv_nmos range 0.3 um to 10 um"}
    {wout_below       refuse {device sg13_hv_pmos wref 0.3    wout 0.295  l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'wout' = 0.295 um is outside the sg13_hv_pmos range 0.3 um to 10 um"}
    {wref_most        draw   {device sg13_hv_pmos wref 10     wout 10     l 1     fingers 2 ratio 1 pattern row dummies 1} ""}
    {wref_above       refuse {device sg13_hv_pmos wref 10.005 wout 10     l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'wref' = 10.005 um is outside the sg13_hv_pmos range*"}
    {wout_above       refuse {device sg13_hv_nmos wref 10     wout 10.005 l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'wout' = 10.005 um is outside the sg13_hv_nmos range*"}
    {l_nmos_least     draw   {device sg13_hv_nmos wref 1      wout 1      l 0.45  fingers 2 ratio 1 pattern row dummies 1} ""}
    {l_nmos_below     refuse {device sg13_hv_nmos wref 1      wout 1      l 0.445 fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'l' = 0.445 um is outside the sg13_hv_nmos range 0.45 um to 10 um"}
    {l_pmos_least     draw   {device sg13_hv_pmos wref 1      wout 1      l 0.4   fingers 2 ratio 1 pattern row dummies 1} ""}
    {l_pmos_below     refuse {device sg13_hv_pmos wref 1      wout 1      l 0.395 fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'l' = 0.395 um is outside the sg13_hv_pmos range 0.4 um to 10 um"}
    {l_most           draw   {device sg13_hv_nmos wref 1      wout 1      l 10    fingers 2 ratio 1 pattern row dummies 1} ""}
    {l_above          refuse {device sg13_hv_nmos wref 1      wout 1      l 10.005 fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'l' = 10.005 um is outside the sg13_hv_nmos range*"}
    {step_on_grid     draw   {device sg13_hv_nmos wref 2      wout 1.99   l 1     fingers 2 ratio 1 pattern row dummies 1} ""}
    {step_off_grid    refuse {device sg13_hv_nmos wref 2      wout 1.995  l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: wref = 2 um and wout = 1.995 um cannot share a channel centre line*(0.0025 um) is off the 0.005 um grid"}
    {step_off_grid_swapped refuse {device sg13_hv_pmos wref 1.995 wout 2  l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: wref = 1.995 um and wout = 2 um cannot share*(0.0025 um) is off*"}
    {odd_row          refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 3 ratio 1 pattern row dummies 1} "mirror: cannot centre 3 reference (A) and 3 output (B) fingers in one row: with 6 fingers a mirror-symmetric row needs even counts of both devices; use an even number of reference fingers"}
    {odd_row_1to2     refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 1 ratio 2 pattern row dummies 1} "mirror: cannot centre 1 reference (A) and 2 output (B) fingers in one row: no symmetric order lets every finger share its drain*; use pattern 2d with rows 3 instead"}
    {one_ref_1to4_row refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 1 ratio 4 pattern row dummies 1} "mirror: cannot centre 1 reference (A) and 4 output (B) fingers in one row: no symmetric order*; use pattern 2d with rows 5 instead"}
    {one_ref_1to3_2d  refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 1 ratio 3 pattern 2d rows 2 dummies 1} "mirror: cannot centre 1 reference (A) and 3 output (B) fingers in 2 rows: with 4 fingers a grid symmetric about its centre needs even counts of both devices; use an even number of reference fingers"}
    {rows_not_dividing refuse {device sg13_hv_nmos wref 1     wout 1      l 1     fingers 2 ratio 3 pattern 2d rows 3 dummies 1} "mirror: cannot centre 2 reference (A) and 6 output (B) fingers in 3 rows: 8 fingers do not fill 3 rows evenly; use pattern row instead"}
    {rows_one_2d      refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern 2d rows 1 dummies 1} "mirror: rows must be at least 2 for pattern 2d, got 1"}
    {rows_with_row    refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern row rows 2 dummies 1} "mirror: rows = 2 is for pattern 2d; pattern row draws one row"}
    {search_too_long  refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 10 ratio 10 pattern row dummies 1} "mirror: the search over 3478761 symmetric orders of 10 reference (A) and 100 output (B) fingers is longer than the limit of 50000; use fewer fingers"}
    {three_rows       draw   {device sg13_hv_nmos wref 1      wout 1.2    l 0.5   fingers 3 ratio 2 pattern 2d rows 3 dummies 2} ""}
    {one_column       draw   {device sg13_hv_pmos wref 1      wout 1      l 1     fingers 1 ratio 2 pattern 2d rows 3 dummies 1} ""}
    {ratio_zero       refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 0 pattern row dummies 1} "mirror: ratio must be a whole number of at least 1, got 0"}
    {ratio_negative   refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio -2 pattern row dummies 1} "mirror: ratio must be a whole number of at least 1, got -2"}
    {ratio_fraction   refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1.5 pattern row dummies 1} "mirror: parameter 'ratio' must be a whole number, got '1.5'"}
    {fingers_zero     refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 0 ratio 1 pattern row dummies 1} "mirror: fingers must be at least 1, got 0"}
    {dummies_zero     refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern row dummies 0} "mirror: at least one dummy per end is needed, got 0"}
    {missing_wref     refuse {device sg13_hv_nmos             wout 1      l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: missing parameter 'wref'"}
    {missing_pattern  refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 dummies 1} "mirror: missing parameter 'pattern'"}
    {garbled_wout     refuse {device sg13_hv_nmos wref 1      wout 1u     l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'wout' must be a positive length in um, got '1u'"}
    {garbled_rows     refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern 2d rows two dummies 1} "mirror: parameter 'rows' must be a whole number, got 'two'"}
    {off_grid_l       refuse {device sg13_hv_nmos wref 1      wout 1      l 1.002 fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'l' = 1.002 um is off the 0.005 um drawing grid"}
    {off_grid_x       refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern row dummies 1 x 0.001} "mirror: parameter 'x' = 0.001 um is off the 0.005 um drawing grid"}
    {unknown_key      refuse {device sg13_hv_nmos w 1         wout 1      l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: unknown parameter 'w'*"}
    {bad_device       refuse {device sg13_lv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern row dummies 1} "mirror: parameter 'device' must be one of sg13_hv_nmos, sg13_hv_pmos, got 'sg13_lv_nmos'"}
    {bad_pattern      refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern 3d dummies 1} "mirror: parameter 'pattern' must be one of row, 2d, got '3d'"}
    {odd_count        refuse {device sg13_hv_nmos wref 1      wout 1      l 1     fingers 2 ratio 1 pattern row dummies} "mirror: parameters must be key value pairs*"}
}

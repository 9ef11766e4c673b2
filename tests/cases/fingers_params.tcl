# Parameter cases for the finger generator: name, outcome, parameters, message pattern

set fingers_cases {
    {one_finger      draw   {device sg13_hv_nmos w 1      l 1     fingers 1} ""}
    {no_finger       refuse {device sg13_hv_nmos w 1      l 1     fingers 0} "fingers: parameter 'fingers' must be 1 or more, got 0"}
    {fingers_minus   refuse {device sg13_hv_pmos w 1      l 1     fingers -2} "fingers: parameter 'fingers' must be 1 or more, got -2"}
    {fingers_garbled refuse {device sg13_hv_nmos w 1      l 1     fingers 2.5} "fingers: parameter 'fingers' must be a whole number, got '2.5'"}
    {rows_all        draw   {device sg13_hv_nmos w 1      l 1     fingers 3 rows 3} ""}
    {rows_above      refuse {device sg13_hv_nmos w 1      l 1     fingers 3 rows 4} "fingers: parameter 'rows' must lie between 1 and the 3 fingers, got 4"}
    {rows_zero       refuse {device sg13_hv_pmos w 1      l 1     fingers 3 rows 0} "fingers: parameter 'rows' must lie between 1 and the 3 fingers, got 0"}

    {n_w_least       draw   {device sg13_hv_nmos w 0.3    l 1     fingers 2} ""}
    {n_w_below       refuse {device sg13_hv_nmos w 0.295  l 1     fingers 2} "fingers: parameter 'w' = 0.295 um is outside the sg13_hv_nmos range 0.3 um to 10 um"}
    {p_w_most        draw   {device sg13_hv_pmos w 10     l 1     fingers 2} ""}
    {p_w_above       refuse {device sg13_hv_pmos w 10.005 l 1     fingers 2} "fingers: parameter 'w' = 10.005 um is outside the sg13_hv_pmos range 0.3 um to 10 um"}
    {n_l_least       draw   {device sg13_hv_nmos w 1      l 0.45  fingers 2} ""}
    {n_l_below       refuse {device sg13_hv_nmos w 1      l 0.445 fingers 2} "fingers: parameter 'l' = 0.445 um is outside the sg13_hv_nmos range 0.45 um to 10 um"}
    {p_l_least       draw   {device sg13_hv_pmos w 1      l 0.4   fingers 2} ""}
    {p_l_below       refuse {device sg13_hv_pmos w 1      l 0.395 fingers 2} "fingers: parameter 'l' = 0.395 um is outside the sg13_hv_pmos range 0.4 um to 10 um"}
    {n_l_most        draw   {device sg13_hv_nmos w 1      l 10    fingers 2} ""}
    {n_l_above       refuse {device sg13_hv_nmos w 1      l 10.005 fingers 2} "fingers: parameter 'l' = 10.005 um is outside the sg13_hv_nmos range 0.45 um to 10 um"}

    {unknown_key     refuse {device sg13_hv_nmos w 1 l 1 fingers 2 dummies 1} "fingers: unknown parameter 'dummies' (known: device, w, l, fingers, rows, x, y)"}
    {missing_fingers refuse {device sg13_hv_nmos w 1 l 1} "fingers: missing parameter 'fingers'"}
    {unknown_device  refuse {device sg13_lv_nmos w 1 l 1 fingers 2} "fingers: parameter 'device' must be one of sg13_hv_nmos, sg13_hv_pmos, got 'sg13_lv_nmos'"}
    {garbled_w       refuse {device sg13_hv_nmos w 1u l 1 fingers 2} "fingers: parameter 'w' must be a positive length in um, got '1u'"}
    {off_grid_y      refuse {device sg13_hv_pmos w 1 l 1 fingers 2 y 0.002} "fingers: parameter 'y' = 0.002 um is off the 0.005 um drawing grid"}
    {odd_count       refuse {device sg13_hv_nmos w 1 l 1 fingers} "fingers: parameters must be key value pairs*"}
}

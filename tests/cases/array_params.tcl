# Parameter cases for the unit array: name, outcome, parameters, message pattern

set array_cases {
    {n_w_least       draw   {unit sg13_hv_nmos w 0.3    l 1     map {A} dummies 1} ""}
    {n_w_below       refuse {unit sg13_hv_nmos w 0.295  l 1     map {A} dummies 1} "*parameter 'w' = 0.295 um is outside the sg13_hv_nmos range 0.3 um to 10 um"}
    {n_w_most        draw   {unit sg13_hv_nmos w 10     l 1     map {A} dummies 1} ""}
    {n_w_above       refuse {unit sg13_hv_nmos w 10.005 l 1     map {A} dummies 1} "*parameter 'w' = 10.005 um is outside the sg13_hv_nmos range*"}
    {n_l_least       draw   {unit sg13_hv_nmos w 1      l 0.45  map {A} dummies 1} ""}
    {n_l_below       refuse {unit sg13_hv_nmos w 1      l 0.445 map {A} dummies 1} "*parameter 'l' = 0.445 um is outside the sg13_hv_nmos range 0.45 um to 10 um"}
    {n_l_most        draw   {unit sg13_hv_nmos w 1      l 10    map {A} dummies 1} ""}
    {n_l_above       refuse {unit sg13_hv_nmos w 1      l 10.005 map {A} dummies 1} "*parameter 'l' = 10.005 um is outside the sg13_hv_nmos range*"}

    {p_w_least       draw   {unit sg13_hv_pmos w 0.3    l 1     map {A} dummies 1} ""}
    {p_w_below       refuse {unit sg13_hv_pmos w 0.295  l 1     map {A} dummies 1} "*parameter 'w' = 0.295 um is outside the sg13_hv_pmos range 0.3 um to 10 um"}
    {p_w_most        draw   {unit sg13_hv_pmos w 10     l 1     map {A} dummies 1} ""}
    {p_w_above       refuse {unit sg13_hv_pmos w 10.005 l 1     map {A} dummies 1} "*parameter 'w' = 10.005 um is outside the sg13_hv_pmos range*"}
    {p_l_least       draw   {unit sg13_hv_pmos w 1      l 0.4   map {A} dummies 1} ""}
    {p_l_below       refuse {unit sg13_hv_pmos w 1      l 0.395 map {A} dummies 1} "*parameter 'l' = 0.395 um is outside the sg13_hv_pmos range 0.4 um to 10 um"}
    {p_l_most        draw   {unit sg13_hv_pmos w 1      l 10    map {A} dummies 1} ""}
    {p_l_above       refuse {unit sg13_hv_pmos w 1      l 10.005 map {A} dummies 1} "*parameter 'l' = 10.005 um is outside the sg13_hv_pmos range*"}

    {r_w_least       draw   {unit rppd w 0.5    l 2      map {A} dummies 1} ""}
    {r_w_below       refuse {unit rppd w 0.495  l 2      map {A} dummies 1} "*parameter 'w' = 0.495 um is outside the rppd range 0.5 um to 10 um"}
    {r_w_most        draw   {unit rppd w 10     l 2      map {A} dummies 1} ""}
    {r_w_above       refuse {unit rppd w 10.005 l 2      map {A} dummies 1} "*parameter 'w' = 10.005 um is outside the rppd range*"}
    {r_l_least       draw   {unit rppd w 0.5    l 0.5    map {A} dummies 1} ""}
    {r_l_below       refuse {unit rppd w 0.5    l 0.495  map {A} dummies 1} "*parameter 'l' = 0.495 um is outside the rppd range 0.5 um to 50 um"}
    {r_l_most        draw   {unit rppd w 0.5    l 50     map {A} dummies 1} ""}
    {r_l_above       refuse {unit rppd w 0.5    l 50.005 map {A} dummies 1} "*parameter 'l' = 50.005 um is outside the rppd range*"}

    {map_empty       refuse {unit sg13_hv_nmos w 1 l 1 map {} dummies 1} "*parameter 'map' is empty"}
    {map_ragged      refuse {unit sg13_hv_nmos w 1 l 1 map {ABBA BAA} dummies 1} "*parameter 'map' has rows of unequal length: row 1 has 4 units, row 2 has 3"}
    {map_ragged_long refuse {unit rppd w 1 l 1 map {AB ABB} dummies 1} "*parameter 'map' has rows of unequal length: row 1 has 2 units, row 2 has 3"}
    {map_lower_case  refuse {unit sg13_hv_nmos w 1 l 1 map {ABba} dummies 1} "*parameter 'map' row 1 is 'ABba', but rows may hold only the device letters A to Z"}
    {map_digit       refuse {unit rppd w 1 l 1 map {AB A1} dummies 1} "*parameter 'map' row 2 is 'A1'*"}
    {map_empty_row   refuse {unit sg13_hv_nmos w 1 l 1 map {AB {}} dummies 1} "*parameter 'map' row 2 is ''*"}
    {map_braces      refuse {unit sg13_hv_nmos w 1 l 1 map "\{AB BA" dummies 1} "*parameter 'map' must be a Tcl list, got '\{AB BA'"}
    {map_one_unit    draw   {unit rppd w 1 l 1 map {A} dummies 1 connect series} ""}

    {dummies_zero    refuse {unit sg13_hv_nmos w 1 l 1 map {AB} dummies 0} "*parameter 'dummies' must be 1 or more rings of dummy units, got 0"}
    {dummies_minus   refuse {unit rppd w 1 l 1 map {AB} dummies -1} "*parameter 'dummies' must be 1 or more*got -1"}
    {dummies_two     draw   {unit sg13_hv_nmos w 1 l 1 map {AB} dummies 2} ""}
    {dummies_garbled refuse {unit sg13_hv_nmos w 1 l 1 map {AB} dummies 1.5} "*parameter 'dummies' must be a whole number, got '1.5'"}

    {series_nmos     refuse {unit sg13_hv_nmos w 1 l 1 map {AB} dummies 1 connect series} "*parameter 'connect' = series needs rppd units; sg13_hv_nmos units of one device are always in parallel"}
    {series_pmos     refuse {unit sg13_hv_pmos w 1 l 1 map {AB} dummies 1 connect series} "*parameter 'connect' = series needs rppd units; sg13_hv_pmos*"}
    {connect_garbled refuse {unit rppd w 1 l 1 map {AB} dummies 1 connect chain} "*parameter 'connect' must be one of parallel, series, got 'chain'"}
    {series_rppd     draw   {unit rppd w 1 l 1 map {AAB BAA} dummies 1 connect series} ""}
    {parallel_rppd   draw   {unit rppd w 1 l 1 map {AB BA} dummies 1 connect parallel} ""}

    {missing_unit    refuse {w 1 l 1 map {AB} dummies 1} "*missing parameter 'unit'"}
    {missing_map     refuse {unit sg13_hv_nmos w 1 l 1 dummies 1} "*missing parameter 'map'"}
    {missing_w       refuse {unit rppd l 1 map {AB} dummies 1} "*missing parameter 'w'"}
    {garbled_w       refuse {unit sg13_hv_nmos w 1u l 1 map {AB} dummies 1} "*parameter 'w' must be a positive length in um, got '1u'"}
    {garbled_l       refuse {unit rppd w 1 l long map {AB} dummies 1} "*parameter 'l' must be a positive length in um, got 'long'"}
    {off_grid_l      refuse {unit rppd w 1 l 2.002 map {AB} dummies 1} "*parameter 'l' = 2.002 um is off the 0.005 um drawing grid"}
    {off_grid_x      refuse {unit sg13_hv_nmos w 1 l 1 map {AB} dummies 1 x 0.001} "*parameter 'x' = 0.001 um is off the 0.005 um drawing grid"}
    {unknown_key     refuse {unit sg13_hv_nmos w 1 l 1 map {AB} dummies 1 rows 2} "*unknown parameter 'rows'*"}
    {unknown_unit    refuse {unit rhigh w 1 l 1 map {AB} dummies 1} "*parameter 'unit' must be one of sg13_hv_nmos, sg13_hv_pmos, rppd, got 'rhigh'"}
    {odd_count       refuse {unit sg13_hv_nmos w 1 l 1 map {AB} dummies} "*parameters must be key value pairs*"}
}

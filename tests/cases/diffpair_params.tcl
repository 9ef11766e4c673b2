# Parameter cases for the interdigitated pair: name, outcome, parameters, message pattern

set diffpair_cases {
    {w_least        draw   {device sg13_hv_nmos w 0.3    l 1     fingers 2 dummies 1} ""}
    {w_below        refuse {device sg13_hv_nmos w 0.295  l 1     fingers 2 dummies 1} "*parameter 'w' = 0.295 um is outside the sg13_hv_nmos range 0.3 um to 10 um"}
    {w_most         draw   {device sg13_hv_pmos w 10     l 1     fingers 2 dummies 1} ""}
    {w_above        refuse {device sg13_hv_pmos w 10.005 l 1     fingers 2 dummies 1} "*parameter 'w' = 10.005 um is outside the sg13_hv_pmos range*"}
    {l_nmos_least   draw   {device sg13_hv_nmos w 1      l 0.45  fingers 2 dummies 1} ""}
    {l_nmos_below   refuse {device sg13_hv_nmos w 1      l 0.445 fingers 2 dummies 1} "*parameter 'l' = 0.445 um is outside the sg13_hv_nmos range 0.45 um to 10 um"}
    {l_pmos_least   draw   {device sg13_hv_pmos w 1      l 0.4   fingers 2 dummies 1} ""}
    {l_pmos_below   refuse {device sg13_hv_pmos w 1      l 0.395 fingers 2 dummies 1} "*parameter 'l' = 0.395 um is outside the sg13_hv_pmos range 0.4 um to 10 um"}
    {l_most         draw   {device sg13_hv_nmos w 1      l 10    fingers 2 dummies 1} ""}
    {l_above        refuse {device sg13_hv_nmos w 1      l 10.005 fingers 2 dummies 1} "*parameter 'l' = 10.005 um is outside the sg13_hv_nmos range*"}
    {fingers_odd    refuse {device sg13_hv_nmos w 1      l 1     fingers 3 dummies 1} "*fingers per side must be even*got 3"}
    {fingers_one    refuse {device sg13_hv_pmos w 1      l 1     fingers 1 dummies 1} "*fingers per side must be even*got 1"}
    {fingers_zero   refuse {device sg13_hv_nmos w 1      l 1     fingers 0 dummies 1} "*fingers per side must be even*got 0"}
    {fingers_six    draw   {device sg13_hv_nmos w 1      l 1     fingers 6 dummies 1} ""}
    {dummies_zero   refuse {device sg13_hv_nmos w 1      l 1     fingers 2 dummies 0} "*at least one dummy per end*got 0"}
    {missing_w      refuse {device sg13_hv_nmos          l 1     fingers 2 dummies 1} "*missing parameter 'w'*"}
    {missing_device refuse {w 1 l 1 fingers 2 dummies 1} "*missing parameter 'device'*"}
    {garbled_w      refuse {device sg13_hv_nmos w 1u     l 1     fingers 2 dummies 1} "*parameter 'w' must be a positive length in um, got '1u'*"}
    {garbled_l      refuse {device sg13_hv_nmos w 1      l abc   fingers 2 dummies 1} "*parameter 'l' must be a positive length in um, got 'abc'*"}
    {garbled_fingers refuse {device sg13_hv_nmos w 1     l 1     fingers 2.0 dummies 1} "*parameter 'fingers' must be a whole number, got '2.0'*"}
    {off_grid_w     refuse {device sg13_hv_nmos w 1.002  l 1     fingers 2 dummies 1} "*'w' = 1.002 um is off the 0.005 um drawing grid*"}
    {thin_device    refuse {device sg13_lv_nmos w 1      l 1     fingers 2 dummies 1} "*'device' must be one of sg13_hv_nmos, sg13_hv_pmos, got 'sg13_lv_nmos'*"}
    {unknown_key    refuse {device sg13_hv_nmos w 1      l 1     fingers 2 dummies 1 nf 2} "*unknown parameter 'nf'*"}
    {odd_count      refuse {device sg13_hv_nmos w 1      l 1     fingers 2 dummies} "*parameters must be key value pairs*"}
}

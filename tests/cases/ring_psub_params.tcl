# Parameter cases for the p+ substrate ring: name, outcome, parameters, message pattern

set ring_psub_cases {
    {thick_least    draw   {x0 0 y0 0 x1 5 y1 3 width 0.32} ""}
    {thick_below    refuse {x0 0 y0 0 x1 5 y1 3 width 0.315} "*width 0.315 um is below the least 0.32 um for a thick-oxide ring*"}
    {thin_least     draw   {x0 0 y0 0 x1 5 y1 3 width 0.3 oxide thin} ""}
    {thin_below     refuse {x0 0 y0 0 x1 5 y1 3 width 0.295 oxide thin} "*width 0.295 um is below the least 0.3 um for a thin-oxide ring*"}
    {empty_box      refuse {x0 5 y0 0 x1 5 y1 3 width 0.5} "*inner box (5 0) (5 3) is empty*"}
    {flipped_box    refuse {x0 0 y0 3 x1 5 y1 0 width 0.5} "*inner box (0 3) (5 0) is empty*"}
    {garbled_width  refuse {x0 0 y0 0 x1 5 y1 3 width wide} "*parameter 'width' must be a positive length in um, got 'wide'*"}
    {missing_x1     refuse {x0 0 y0 0 y1 3 width 0.5} "*missing parameter 'x1'*"}
    {bad_oxide      refuse {x0 0 y0 0 x1 5 y1 3 width 0.5 oxide medium} "*'oxide' must be one of thick, thin, got 'medium'*"}
}

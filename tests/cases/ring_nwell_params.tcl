# Parameter cases for the n-well ring: name, outcome, parameters, message pattern

set ring_nwell_cases {
    {thick_least        draw   {x0 0 y0 0 x1 5 y1 4 width 0.32} ""}
    {thick_below        refuse {x0 0 y0 0 x1 5 y1 4 width 0.315} "*width 0.315 um is below the least 0.32 um for a thick-oxide ring"}
    {thick_iso_least    draw   {x0 0 y0 0 x1 5 y1 4 width 0.32 isolate yes} ""}
    {thick_iso_below    refuse {x0 0 y0 0 x1 5 y1 4 width 0.315 isolate yes} "*width 0.315 um is below the least 0.32 um for a thick-oxide ring over nBuLay"}
    {thin_least         draw   {x0 0 y0 0 x1 5 y1 4 width 0.3 oxide thin} ""}
    {thin_below         refuse {x0 0 y0 0 x1 5 y1 4 width 0.295 oxide thin} "*width 0.295 um is below the least 0.3 um for a thin-oxide ring"}
    {thin_iso_least     draw   {x0 0 y0 0 x1 5 y1 4 width 0.37 oxide thin isolate yes} ""}
    {thin_iso_below     refuse {x0 0 y0 0 x1 5 y1 4 width 0.365 oxide thin isolate yes} "*width 0.365 um is below the least 0.37 um for a thin-oxide ring over nBuLay"}
    {empty_box          refuse {x0 5 y0 0 x1 5 y1 4 width 0.5} "*inner box (5 0) (5 4) is empty"}
    {flipped_x          refuse {x0 5 y0 0 x1 0 y1 4 width 0.5} "*inner box (5 0) (0 4) is empty"}
    {flipped_y          refuse {x0 0 y0 4 x1 5 y1 0 width 0.5} "*inner box (0 4) (5 0) is empty"}
    {room_least         draw   {x0 0 y0 0 x1 2.485 y1 2.485 width 0.32} ""}
    {room_narrow        refuse {x0 0 y0 0 x1 2.48 y1 4 width 0.32} "*inner box (0 0) (2.48 4) leaves no room for devices, it must be wider and taller than 2.48 um"}
    {room_low           refuse {x0 0 y0 0 x1 4 y1 2.48 width 0.32} "*inner box (0 0) (4 2.48) leaves no room for devices*"}
    {room_thin_iso      draw   {x0 0 y0 0 x1 1.265 y1 1.265 width 0.37 oxide thin isolate yes} ""}
    {room_thin_iso_low  refuse {x0 0 y0 0 x1 1.265 y1 1.26 width 0.37 oxide thin isolate yes} "*leaves no room for devices, it must be wider and taller than 1.26 um"}
    {room_thin          draw   {x0 0 y0 0 x1 1.105 y1 1.105 width 0.3 oxide thin} ""}
    {room_thin_narrow   refuse {x0 0 y0 0 x1 1.1 y1 1.105 width 0.3 oxide thin} "*leaves no room for devices, it must be wider and taller than 1.1 um"}
    {missing_x1         refuse {x0 0 y0 0 y1 4 width 0.5} "*missing parameter 'x1'*"}
    {missing_width      refuse {x0 0 y0 0 x1 5 y1 4} "*missing parameter 'width'*"}
    {garbled_width      refuse {x0 0 y0 0 x1 5 y1 4 width wide} "*parameter 'width' must be a positive length in um, got 'wide'*"}
    {negative_width     refuse {x0 0 y0 0 x1 5 y1 4 width -0.5} "*parameter 'width' must be a positive length in um, got '-0.5'*"}
    {garbled_y0         refuse {x0 0 y0 0,5 x1 5 y1 4 width 0.5} "*parameter 'y0' must be a position in um, got '0,5'*"}
    {off_grid_width     refuse {x0 0 y0 0 x1 5 y1 4 width 0.502} "*'width' = 0.502 um is off the 0.005 um drawing grid*"}
    {off_grid_x1        refuse {x0 0 y0 0 x1 5.001 y1 4 width 0.5} "*'x1' = 5.001 um is off the 0.005 um drawing grid*"}
    {unknown_key        refuse {x0 0 y0 0 x1 5 y1 4 width 0.5 nbl yes} "*unknown parameter 'nbl'*"}
    {odd_count          refuse {x0 0 y0 0 x1 5 y1 4 width} "*parameters must be key value pairs*"}
    {bad_oxide          refuse {x0 0 y0 0 x1 5 y1 4 width 0.5 oxide medium} "*'oxide' must be one of thick, thin, got 'medium'*"}
    {bad_isolate        refuse {x0 0 y0 0 x1 5 y1 4 width 0.5 isolate true} "*'isolate' must be one of no, yes, got 'true'*"}
}

# returned boxes and spaces at each least width around the box (0 0) (5 4), worked out from
# the rule values: bbox, free, ptap_space, nactiv_space, nBuLay box or "" for none
set ring_nwell_shapes {
    {thick     {width 0.32}                          {-0.94 -0.94 5.94 4.94} {1.24 1.24 3.76 2.76} 0.62 0.62 ""}
    {thick_iso {width 0.32 isolate yes}              {-0.94 -0.94 5.94 4.94} {1.24 1.24 3.76 2.76} 0.62 0.62 {-0.32 -0.32 5.32 4.32}}
    {thin      {width 0.3 oxide thin}                {-0.54 -0.54 5.54 4.54} {0.55 0.55 4.45 3.45} 0.24 0.31 ""}
    {thin_iso  {width 0.37 oxide thin isolate yes}   {-0.61 -0.61 5.61 4.61} {0.63 0.63 4.37 3.37} 0.5  1.0  {-0.61 -0.61 5.61 4.61}}
    {thin_iso_wide {width 1.0 oxide thin isolate yes} {-1.24 -1.24 6.24 5.24} {0.63 0.63 4.37 3.37} 0.26 0.76 {-1.0 -1.0 6.0 5.0}}
}

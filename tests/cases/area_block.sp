* ============================================================================
* area_block.sp  Block of known device area
* ============================================================================

.subckt area_block a b vdd vss
xn1  a b vss vss  sg13_lv_nmos w=4u l=1u ng=2                   $ gate 4, active 2 x 3.44
xp1  b a vdd vdd  sg13_hv_pmos w=10u
+ l = 0.5u                                                        $ gate 5, active 10 x 1.46
xc1  a vss        cap_cmim w=10u l=20u                            $ 200 um2, 302.4 fF
xc2  b vss        cap_cmim w=5u l=5u m=2                          $ 50 um2, 76.6 fF
xr1  a b vss      rhigh w=0.5u l=100u                             $ 50 um2
xr2  a b vss      rppd w=1u l=10u                                 $ 10 um2
.ends area_block

* Outside the block, never counted
.subckt area_other x y
xc9  x y          cap_cmim w=100u l=100u
.ends area_other

* ============================================================================
* pixel.sp  Bench pixel and column line
* ============================================================================

* ----------------------------------------------------------------------------
* Pixel and column line
* ----------------------------------------------------------------------------

* pix_rst, tx and row are 1.2 V logic. tx_pixel is tx at vdd_pixel, for the
* bench's photo-charge source at fd.
*
* fd is hard-reset through an hv PMOS to a fixed rail (reset_level). An hv
* NMOS reset to vdd_pixel leaves fd one threshold below the supply, which put
* the column at 1.12 V at the slow corner and 1.96 V at the fast one.
.subckt pixel col fd pix_rst tx row tx_pixel vdd vdd_pixel vss reset_level=2.4

* level shifters
Xinvert_reset reset_n pix_rst vdd vss sg13g2_inv_1                  $ kit cell, the PMOS reset is on when its gate is low
Xshift_reset  vdd vdd_pixel vss reset_n reset_gate sg13g2_LevelUp   $ kit cell, reset gate to vdd_pixel
Xshift_tx     vdd vdd_pixel vss tx tx_pixel sg13g2_LevelUp          $ kit cell, tx to vdd_pixel
Xshift_row    vdd vdd_pixel vss row row_gate sg13g2_LevelUp         $ kit cell, row gate to vdd_pixel

* floating diffusion
Xfd_wire      fd vss cparasitic c=0.3f                $ fd wiring, estimate
Xfd           fd vss cap_cmim w=2.5u l=2.5u           $ 9.8 fF, with the follower gate about 11 fF

* reset rail, reset, follower, row select
Vreset   reset_rail vss {reset_level}                 $ ideal, bench only
Xreset   fd reset_gate reset_rail vdd_pixel sg13_hv_pmos w=0.6u l=0.45u ng=1
+        as=0.204p ad=0.204p ps=1.88u pd=1.88u        $ hv switch at minimum L, its turn-off lifts fd about 90 mV
Xfollow  vdd_pixel fd source vss sg13_hv_nmos w=2u l=0.5u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ gm/ID 15 at 4 uA (.op, hv_nmos_0p45 gives 13.7 at 2 uA/um), L above minimum for flicker
Xselect  source row_gate col vss sg13_hv_nmos w=2u l=0.45u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ switch at a 3.3 V gate, drops 6 mV at 4 uA (.op)

* column line
Xline    col vss cap_cmim w=25.8u l=25.8u             $ 1.0 pF column line
.ends pixel

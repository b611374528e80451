autozero: comparator auto-zero loop gains and phase margins
* ============================================================================
* autozero.sp  Auto-zero loops of the comparator, rc1 and rc2
* ============================================================================
.include ../circuit/column_bias.sp
.include ../circuit/comparator.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd       vdd       0       {vdd}
vhv       vdd_hv    0       {vdd_pixel}
iref      vdd       iref    1u
rirefpar  vdd       iref    10meg
xbias     iref nbias ncasc pbias pcasc sbias scasc vdd 0 column_bias

vrefsrc   vrefsrc   0       0.35
rref      vrefsrc   vref    1k
cref      vref      0       10p

.include autozero_loops.sp

.control
echo pm_deg = $&autozero_pm_deg
.endc
.end

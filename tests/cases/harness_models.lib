* ======================================================================
* harness_models.lib  stand-in kit models for harness tests
* ======================================================================

* Each section sets one parameter, so that a deck can print which
* section it read.

.lib tt
.param harness_mismatch = 0
.endl tt

.lib tt_mm
.param harness_mismatch = 1
.endl tt_mm

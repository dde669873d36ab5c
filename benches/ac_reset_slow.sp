* pigota reset-phase loop, slow mode
* ----------------------------------------------------------------------------
* ac_reset_slow.sp  Reset-phase loop gain, slow mode
* ----------------------------------------------------------------------------
.param fast=0
.include ac_reset.inc
.end

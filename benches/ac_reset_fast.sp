* pigota reset-phase loop, fast mode
* ----------------------------------------------------------------------------
* ac_reset_fast.sp  Reset-phase loop gain, fast mode
* ----------------------------------------------------------------------------
.param fast=1
.include ac_reset.inc
.end

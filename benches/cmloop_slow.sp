* pigota common-mode loop, slow mode
* ----------------------------------------------------------------------------
* cmloop_slow.sp  Common-mode loop gain, slow mode
* ----------------------------------------------------------------------------
.param fast=0
.include cmloop.inc
.end

* pigota common-mode loop, fast mode
* ----------------------------------------------------------------------------
* cmloop_fast.sp  Common-mode loop gain, fast mode
* ----------------------------------------------------------------------------
.param fast=1
.include cmloop.inc
.end

* pigota open-loop AC, fast mode
* ----------------------------------------------------------------------------
* ac_fast.sp  Open-loop AC and phase margin, fast mode
* ----------------------------------------------------------------------------
.param fast=1
.include ac_open.inc
.end

* pigota open-loop AC, slow mode
* ----------------------------------------------------------------------------
* ac_slow.sp  Open-loop AC and phase margin, slow mode
* ----------------------------------------------------------------------------
.param fast=0
.include ac_open.inc
.end

* pigota open-loop AC, slow mode
.param fast=0
.include ac_open.inc
.end

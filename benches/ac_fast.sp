* pigota open-loop AC, fast mode
.param fast=1
.include ac_open.inc
.end

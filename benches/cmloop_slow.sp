* pigota common-mode loop, slow mode
.param fast=0
.include cmloop.inc
.end

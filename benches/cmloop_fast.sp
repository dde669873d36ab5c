* pigota common-mode loop, fast mode
.param fast=1
.include cmloop.inc
.end

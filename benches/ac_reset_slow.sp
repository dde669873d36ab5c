* pigota reset-phase loop, slow mode
.param fast=0
.include ac_reset.inc
.end

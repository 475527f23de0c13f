idulc_levelup_1 small bench of the results reader
* ----------------------------------------------------------------------------
* small.sp  Two figures of one copy, for the results reader's tests
* ----------------------------------------------------------------------------
XDUT a y vddl vddh 0 vbb idulc_levelup_1
.meas tran rise_ps param='1'
.meas tran power_uw param='2'
.end

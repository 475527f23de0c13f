* A level-up whose swing depends on VDDL, for the lowest VDDL sweep
* Above the parameter threshold, and below revival, Y's levels are the shares
* above_high and above_low of VDDH; between them, below_high and below_low.
.subckt idulc_levelup_1 A Y VDDL VDDH VSS VBB
BY  Y  VSS  V = v(VDDH) * (v(A) > v(VDDL)/2
+     ? ((v(VDDL) > {threshold} || v(VDDL) < {revival}) ? {above_high} : {below_high})
+     : ((v(VDDL) > {threshold} || v(VDDL) < {revival}) ? {above_low}  : {below_low}))
.ends idulc_levelup_1

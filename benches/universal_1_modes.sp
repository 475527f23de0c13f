idulc_universal_1 modes
* ----------------------------------------------------------------------------
* universal_1_modes.sp  Outputs of the universal converter in each mode
* ----------------------------------------------------------------------------
* One copy of the cell for each case, each on VDDL, VDDH and VBB sources of
* its own, with both supplies up. signoff sets vdd (VDDL), vddh and vbb, and
* supplies the models, temperature and cell.
*
* block_yh_pulled_low_pct   YH in block mode, pulled to VSS through
*                           100 kOhm, % of VDDH
* block_yh_pulled_high_pct  YH in block mode, pulled to VDDH through
*                           100 kOhm, % of VDDH
* block_yl_pct              YL in block mode, % of VDDL
* down_yh_pulled_low_pct    YH in down mode, pulled to VSS, % of VDDH
* down_yh_pulled_high_pct   YH in down mode, pulled to VDDH, % of VDDH
* down_yl_low_pct           YL in down mode with AH low, % of VDDL
* down_yl_high_pct          YL in down mode with AH high, % of VDDL
* up_yl_pct                 YL in up mode, % of VDDL
*
* block_yh_pulled_high_pct, down_yh_pulled_high_pct and down_yl_high_pct
* are the lowest over their cases, and every other figure the highest.
* Block mode is both select codes 00 and 11, and every mode is read with AL
* and AH at each level.

.param vdd=1.2 vddh=3.3 vbb=0

* The KLU solver runs this deck in four fifths of the time of ngspice's
* default solver, with the same figures.
.options klu

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* A case's name is s followed by the levels of S1, S0, AL and AH, and then
* l where YH is pulled to VSS and h where it is pulled to VDDH. YH is open
* in up mode, where the cell drives it. A high AL, S0 or S1 is tied to the
* copy's VDDL and a high AH to its VDDH.

*            AL           AH           S0           S1           YH         YL         VDDL         VDDH         VSS  VBB

VDDLS0000L   vddl_s0000l  0  {vdd}
VDDHS0000L   vddh_s0000l  0  {vddh}
VBBS0000L    vbb_s0000l   0  {vbb}
RPULLS0000L  yh_s0000l    0  100k
XS0000L      0            0            0            0            yh_s0000l  yl_s0000l  vddl_s0000l  vddh_s0000l  0  vbb_s0000l  idulc_universal_1

VDDLS0000H   vddl_s0000h  0  {vdd}
VDDHS0000H   vddh_s0000h  0  {vddh}
VBBS0000H    vbb_s0000h   0  {vbb}
RPULLS0000H  yh_s0000h    vddh_s0000h  100k
XS0000H      0            0            0            0            yh_s0000h  yl_s0000h  vddl_s0000h  vddh_s0000h  0  vbb_s0000h  idulc_universal_1

VDDLS0001L   vddl_s0001l  0  {vdd}
VDDHS0001L   vddh_s0001l  0  {vddh}
VBBS0001L    vbb_s0001l   0  {vbb}
RPULLS0001L  yh_s0001l    0  100k
XS0001L      0            vddh_s0001l  0            0            yh_s0001l  yl_s0001l  vddl_s0001l  vddh_s0001l  0  vbb_s0001l  idulc_universal_1

VDDLS0001H   vddl_s0001h  0  {vdd}
VDDHS0001H   vddh_s0001h  0  {vddh}
VBBS0001H    vbb_s0001h   0  {vbb}
RPULLS0001H  yh_s0001h    vddh_s0001h  100k
XS0001H      0            vddh_s0001h  0            0            yh_s0001h  yl_s0001h  vddl_s0001h  vddh_s0001h  0  vbb_s0001h  idulc_universal_1

VDDLS0010L   vddl_s0010l  0  {vdd}
VDDHS0010L   vddh_s0010l  0  {vddh}
VBBS0010L    vbb_s0010l   0  {vbb}
RPULLS0010L  yh_s0010l    0  100k
XS0010L      vddl_s0010l  0            0            0            yh_s0010l  yl_s0010l  vddl_s0010l  vddh_s0010l  0  vbb_s0010l  idulc_universal_1

VDDLS0010H   vddl_s0010h  0  {vdd}
VDDHS0010H   vddh_s0010h  0  {vddh}
VBBS0010H    vbb_s0010h   0  {vbb}
RPULLS0010H  yh_s0010h    vddh_s0010h  100k
XS0010H      vddl_s0010h  0            0            0            yh_s0010h  yl_s0010h  vddl_s0010h  vddh_s0010h  0  vbb_s0010h  idulc_universal_1

VDDLS0011L   vddl_s0011l  0  {vdd}
VDDHS0011L   vddh_s0011l  0  {vddh}
VBBS0011L    vbb_s0011l   0  {vbb}
RPULLS0011L  yh_s0011l    0  100k
XS0011L      vddl_s0011l  vddh_s0011l  0            0            yh_s0011l  yl_s0011l  vddl_s0011l  vddh_s0011l  0  vbb_s0011l  idulc_universal_1

VDDLS0011H   vddl_s0011h  0  {vdd}
VDDHS0011H   vddh_s0011h  0  {vddh}
VBBS0011H    vbb_s0011h   0  {vbb}
RPULLS0011H  yh_s0011h    vddh_s0011h  100k
XS0011H      vddl_s0011h  vddh_s0011h  0            0            yh_s0011h  yl_s0011h  vddl_s0011h  vddh_s0011h  0  vbb_s0011h  idulc_universal_1

VDDLS1100L   vddl_s1100l  0  {vdd}
VDDHS1100L   vddh_s1100l  0  {vddh}
VBBS1100L    vbb_s1100l   0  {vbb}
RPULLS1100L  yh_s1100l    0  100k
XS1100L      0            0            vddl_s1100l  vddl_s1100l  yh_s1100l  yl_s1100l  vddl_s1100l  vddh_s1100l  0  vbb_s1100l  idulc_universal_1

VDDLS1100H   vddl_s1100h  0  {vdd}
VDDHS1100H   vddh_s1100h  0  {vddh}
VBBS1100H    vbb_s1100h   0  {vbb}
RPULLS1100H  yh_s1100h    vddh_s1100h  100k
XS1100H      0            0            vddl_s1100h  vddl_s1100h  yh_s1100h  yl_s1100h  vddl_s1100h  vddh_s1100h  0  vbb_s1100h  idulc_universal_1

VDDLS1101L   vddl_s1101l  0  {vdd}
VDDHS1101L   vddh_s1101l  0  {vddh}
VBBS1101L    vbb_s1101l   0  {vbb}
RPULLS1101L  yh_s1101l    0  100k
XS1101L      0            vddh_s1101l  vddl_s1101l  vddl_s1101l  yh_s1101l  yl_s1101l  vddl_s1101l  vddh_s1101l  0  vbb_s1101l  idulc_universal_1

VDDLS1101H   vddl_s1101h  0  {vdd}
VDDHS1101H   vddh_s1101h  0  {vddh}
VBBS1101H    vbb_s1101h   0  {vbb}
RPULLS1101H  yh_s1101h    vddh_s1101h  100k
XS1101H      0            vddh_s1101h  vddl_s1101h  vddl_s1101h  yh_s1101h  yl_s1101h  vddl_s1101h  vddh_s1101h  0  vbb_s1101h  idulc_universal_1

VDDLS1110L   vddl_s1110l  0  {vdd}
VDDHS1110L   vddh_s1110l  0  {vddh}
VBBS1110L    vbb_s1110l   0  {vbb}
RPULLS1110L  yh_s1110l    0  100k
XS1110L      vddl_s1110l  0            vddl_s1110l  vddl_s1110l  yh_s1110l  yl_s1110l  vddl_s1110l  vddh_s1110l  0  vbb_s1110l  idulc_universal_1

VDDLS1110H   vddl_s1110h  0  {vdd}
VDDHS1110H   vddh_s1110h  0  {vddh}
VBBS1110H    vbb_s1110h   0  {vbb}
RPULLS1110H  yh_s1110h    vddh_s1110h  100k
XS1110H      vddl_s1110h  0            vddl_s1110h  vddl_s1110h  yh_s1110h  yl_s1110h  vddl_s1110h  vddh_s1110h  0  vbb_s1110h  idulc_universal_1

VDDLS1111L   vddl_s1111l  0  {vdd}
VDDHS1111L   vddh_s1111l  0  {vddh}
VBBS1111L    vbb_s1111l   0  {vbb}
RPULLS1111L  yh_s1111l    0  100k
XS1111L      vddl_s1111l  vddh_s1111l  vddl_s1111l  vddl_s1111l  yh_s1111l  yl_s1111l  vddl_s1111l  vddh_s1111l  0  vbb_s1111l  idulc_universal_1

VDDLS1111H   vddl_s1111h  0  {vdd}
VDDHS1111H   vddh_s1111h  0  {vddh}
VBBS1111H    vbb_s1111h   0  {vbb}
RPULLS1111H  yh_s1111h    vddh_s1111h  100k
XS1111H      vddl_s1111h  vddh_s1111h  vddl_s1111h  vddl_s1111h  yh_s1111h  yl_s1111h  vddl_s1111h  vddh_s1111h  0  vbb_s1111h  idulc_universal_1

VDDLS0100L   vddl_s0100l  0  {vdd}
VDDHS0100L   vddh_s0100l  0  {vddh}
VBBS0100L    vbb_s0100l   0  {vbb}
RPULLS0100L  yh_s0100l    0  100k
XS0100L      0            0            vddl_s0100l  0            yh_s0100l  yl_s0100l  vddl_s0100l  vddh_s0100l  0  vbb_s0100l  idulc_universal_1

VDDLS0100H   vddl_s0100h  0  {vdd}
VDDHS0100H   vddh_s0100h  0  {vddh}
VBBS0100H    vbb_s0100h   0  {vbb}
RPULLS0100H  yh_s0100h    vddh_s0100h  100k
XS0100H      0            0            vddl_s0100h  0            yh_s0100h  yl_s0100h  vddl_s0100h  vddh_s0100h  0  vbb_s0100h  idulc_universal_1

VDDLS0101L   vddl_s0101l  0  {vdd}
VDDHS0101L   vddh_s0101l  0  {vddh}
VBBS0101L    vbb_s0101l   0  {vbb}
RPULLS0101L  yh_s0101l    0  100k
XS0101L      0            vddh_s0101l  vddl_s0101l  0            yh_s0101l  yl_s0101l  vddl_s0101l  vddh_s0101l  0  vbb_s0101l  idulc_universal_1

VDDLS0101H   vddl_s0101h  0  {vdd}
VDDHS0101H   vddh_s0101h  0  {vddh}
VBBS0101H    vbb_s0101h   0  {vbb}
RPULLS0101H  yh_s0101h    vddh_s0101h  100k
XS0101H      0            vddh_s0101h  vddl_s0101h  0            yh_s0101h  yl_s0101h  vddl_s0101h  vddh_s0101h  0  vbb_s0101h  idulc_universal_1

VDDLS0110L   vddl_s0110l  0  {vdd}
VDDHS0110L   vddh_s0110l  0  {vddh}
VBBS0110L    vbb_s0110l   0  {vbb}
RPULLS0110L  yh_s0110l    0  100k
XS0110L      vddl_s0110l  0            vddl_s0110l  0            yh_s0110l  yl_s0110l  vddl_s0110l  vddh_s0110l  0  vbb_s0110l  idulc_universal_1

VDDLS0110H   vddl_s0110h  0  {vdd}
VDDHS0110H   vddh_s0110h  0  {vddh}
VBBS0110H    vbb_s0110h   0  {vbb}
RPULLS0110H  yh_s0110h    vddh_s0110h  100k
XS0110H      vddl_s0110h  0            vddl_s0110h  0            yh_s0110h  yl_s0110h  vddl_s0110h  vddh_s0110h  0  vbb_s0110h  idulc_universal_1

VDDLS0111L   vddl_s0111l  0  {vdd}
VDDHS0111L   vddh_s0111l  0  {vddh}
VBBS0111L    vbb_s0111l   0  {vbb}
RPULLS0111L  yh_s0111l    0  100k
XS0111L      vddl_s0111l  vddh_s0111l  vddl_s0111l  0            yh_s0111l  yl_s0111l  vddl_s0111l  vddh_s0111l  0  vbb_s0111l  idulc_universal_1

VDDLS0111H   vddl_s0111h  0  {vdd}
VDDHS0111H   vddh_s0111h  0  {vddh}
VBBS0111H    vbb_s0111h   0  {vbb}
RPULLS0111H  yh_s0111h    vddh_s0111h  100k
XS0111H      vddl_s0111h  vddh_s0111h  vddl_s0111h  0            yh_s0111h  yl_s0111h  vddl_s0111h  vddh_s0111h  0  vbb_s0111h  idulc_universal_1

VDDLS1000    vddl_s1000   0  {vdd}
VDDHS1000    vddh_s1000   0  {vddh}
VBBS1000     vbb_s1000    0  {vbb}
XS1000       0            0            0            vddl_s1000   yh_s1000   yl_s1000   vddl_s1000   vddh_s1000   0  vbb_s1000   idulc_universal_1

VDDLS1001    vddl_s1001   0  {vdd}
VDDHS1001    vddh_s1001   0  {vddh}
VBBS1001     vbb_s1001    0  {vbb}
XS1001       0            vddh_s1001   0            vddl_s1001   yh_s1001   yl_s1001   vddl_s1001   vddh_s1001   0  vbb_s1001   idulc_universal_1

VDDLS1010    vddl_s1010   0  {vdd}
VDDHS1010    vddh_s1010   0  {vddh}
VBBS1010     vbb_s1010    0  {vbb}
XS1010       vddl_s1010   0            0            vddl_s1010   yh_s1010   yl_s1010   vddl_s1010   vddh_s1010   0  vbb_s1010   idulc_universal_1

VDDLS1011    vddl_s1011   0  {vdd}
VDDHS1011    vddh_s1011   0  {vddh}
VBBS1011     vbb_s1011    0  {vbb}
XS1011       vddl_s1011   vddh_s1011   0            vddl_s1011   yh_s1011   yl_s1011   vddl_s1011   vddh_s1011   0  vbb_s1011   idulc_universal_1

* ----------------------------------------------------------------------------
* Settled states
* ----------------------------------------------------------------------------
* Every source is static and every state of this deck is driven, so the
* transient starts at ngspice's operating point and has nothing to settle.
* It runs for 5 us, over a thousand times the time constant of YH on its
* 100 kOhm pull, so that a latch that the operating point left at its
* balance point falls to a rail before the figures are read at its end.
* A node of any copy that moves by more than 1 mV over the last 1 us, or a
* transient that stops short of 5 us, prints no figure, so that the rows
* fail. The log names each node that moves more.
*
* A node's movement is the spread of its values in the last 1 us, taken
* with vector arithmetic in place of a measure for each node, which takes
* far longer. Values before the window are moved 1 kV out of the way. The
* idle source VMARK puts a time point at the start of the window, and the
* window starts 1 ns early, so that this point lies inside it whatever the
* rounding of the time vector. The deck saves only the vectors that it
* reads.
VMARK  mark  0  PWL(0 0 4u 0 5u 0)

.control
set cases   = ( s0000l s0000h s0001l s0001h s0010l s0010h s0011l s0011h s1100l s1100h s1101l s1101h s1110l s1110h s1111l s1111h s0100l s0100h s0101l s0101h s0110l s0110h s0111l s0111h s1000 s1001 s1010 s1011 )
set watched = ( s0b s1b up upb down downb up_high up_highb down_high down_highb up_a up_ab up_x up_xb drive_p drive_n down_a down_ab down_x down_xb yl_stack vddl_off vddh_off bias step1 step2 step3 )
foreach case $cases
  save v(yh_$case) v(yl_$case) v(vddl_$case) v(vddh_$case)
  foreach node $watched
    save v(x{$case}.$node)
  end
end

tran 100n 5u
let before = time lt 4u - 1n
let moving = time[length(time) - 1] lt 5u - 1n
foreach case $cases
  foreach output yh yl
    let move = vecmax(v({$output}_$case) - 1k*before) - vecmin(v({$output}_$case) + 1k*before)
    if move gt 1m
      let moving = 1
      echo modes: {$output}_$case moves by $&move V in the last 1 us
    end
  end
  foreach node $watched
    let move = vecmax(v(x{$case}.$node) - 1k*before) - vecmin(v(x{$case}.$node) + 1k*before)
    if move gt 1m
      let moving = 1
      echo modes: x{$case}.$node moves by $&move V in the last 1 us
    end
  end
end

if moving
  echo modes: not settled after 5 us
else
  * Cases of each figure
  set block_low  = ( s0000l s0001l s0010l s0011l s1100l s1101l s1110l s1111l )
  set block_high = ( s0000h s0001h s0010h s0011h s1100h s1101h s1110h s1111h )
  set down_low   = ( s0100l s0101l s0110l s0111l )
  set down_high  = ( s0100h s0101h s0110h s0111h )
  set ah_low     = ( s0100l s0100h s0110l s0110h )
  set ah_high    = ( s0101l s0101h s0111l s0111h )
  set up         = ( s1000 s1001 s1010 s1011 )
  let last       = length(time) - 1

  * Block mode
  let highest = 0
  foreach case $block_low
    let share = 100*abs(v(yh_$case)[last])/v(vddh_$case)[last]
    if share gt highest
      let highest = share
    end
  end
  echo block_yh_pulled_low_pct = $&highest

  let lowest = -1
  foreach case $block_high
    let share = 100*v(yh_$case)[last]/v(vddh_$case)[last]
    if lowest lt 0 or share lt lowest
      let lowest = share
    end
  end
  echo block_yh_pulled_high_pct = $&lowest

  let highest = 0
  foreach case $block_low $block_high
    let share = 100*abs(v(yl_$case)[last])/v(vddl_$case)[last]
    if share gt highest
      let highest = share
    end
  end
  echo block_yl_pct = $&highest

  * Down mode
  let highest = 0
  foreach case $down_low
    let share = 100*abs(v(yh_$case)[last])/v(vddh_$case)[last]
    if share gt highest
      let highest = share
    end
  end
  echo down_yh_pulled_low_pct = $&highest

  let lowest = -1
  foreach case $down_high
    let share = 100*v(yh_$case)[last]/v(vddh_$case)[last]
    if lowest lt 0 or share lt lowest
      let lowest = share
    end
  end
  echo down_yh_pulled_high_pct = $&lowest

  let highest = 0
  foreach case $ah_low
    let share = 100*abs(v(yl_$case)[last])/v(vddl_$case)[last]
    if share gt highest
      let highest = share
    end
  end
  echo down_yl_low_pct = $&highest

  let lowest = -1
  foreach case $ah_high
    let share = 100*v(yl_$case)[last]/v(vddl_$case)[last]
    if lowest lt 0 or share lt lowest
      let lowest = share
    end
  end
  echo down_yl_high_pct = $&lowest

  * Up mode
  let highest = 0
  foreach case $up
    let share = 100*abs(v(yl_$case)[last])/v(vddl_$case)[last]
    if share gt highest
      let highest = share
    end
  end
  echo up_yl_pct = $&highest
end

* Run time, which CI prints for every run
rusage everything
.endc

.end

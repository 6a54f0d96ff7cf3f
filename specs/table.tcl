# The specification table: every row of the brief's provisional table
# (docs/refs/brief.md, "Provisional table"), the brief's figure beside the
# limit in force. Read by tame::check::table (tame/check.tcl), never sourced:
# each row is one line, a Tcl list of exactly these fields:
#
#   id      unique row name
#   block   the block the row is held on: a block name (blocks/NAME/,
#           specs/NAME.spec), "amps" (every amplifier block), or
#           "compensator" (the whole compensator: its benches are the
#           chain-delay, start-up and layout benches)
#   figure  the measured figure (tame/bench.tcl names for the amplifiers)
#   sense   min (measured >= limit) or max (measured <= limit)
#   limit   the limit in force, SI units (SPICE suffixes allowed)
#   unit    unit shown in reports
#   brief   the brief's figure, as the brief writes it
#   status  provisional | confirmed | revised (a limit is revised at most
#           once, at the first milestone, from written hand analysis) |
#           added (a row the brief's table lacks, stated by an issue and
#           fixed by the hand analysis; it needs a reason like a revision)
#   reason  for a revised limit: why, and the section of
#           docs/hand-analysis.md it comes from; otherwise {}
#   cond    (optional) bench conditions the brief attaches to the row, as
#           spec key -> value: the block's spec must carry at least that
#           load (cload) and at most that tolerance (settle_tol), or the
#           row FAILs as not measured under the brief's conditions
#
# The first milestone's hand analysis (docs/hand-analysis.md, section 9) has
# confirmed or revised every row once; no limit moves after this. Two rows
# differ from the brief's provisional table:
#   supply_gain    the supply error amplifier's DC gain, >= 70 dB (brief: >= 60
#                  dB for every amplifier, which amp_gain still holds for the
#                  others): the LDO's line rejection (section 7).
#   well_fwd_bias  the n-well forward-bias limit the brief asks to be set at
#                  the first milestone: 0.40 V (section 3).
# One row is added: comp_startup, the time issue 5 asks to be stated
# (section 11).
#
# Rows held on amplifier blocks whose names the sizer has not used yet are NOT
# RUN until blocks/NAME/NAME.spice and specs/NAME.spec exist.

# id             block        figure          sense limit  unit   brief                          status      reason
comp_current     compensator  iq              max   300u   A      {<=300 uA from 1.8 V}          confirmed  {}
comp_area        compensator  area            max   0.05   mm2    {<=0.05 mm^2}                  confirmed  {}
comp_vdd_lo      compensator  vdd_dig_min     min   0.8    V      {regulated supply 0.8-1.2 V}   confirmed  {}
comp_vdd_hi      compensator  vdd_dig_max     max   1.2    V      {regulated supply 0.8-1.2 V}   confirmed  {}
amp_gain         amps         gain_db         min   60     dB     {>=60 dB DC gain}              confirmed  {}
amp_pm           amps         pm              min   60     deg    {>=60 deg phase margin}        confirmed  {}
ref_gbw          ref_amp      gbw             min   10meg  Hz     {GBW >=10 MHz into 2 pF}       confirmed  {} {cload 2p}
supply_gbw       supply_amp   gbw             min   20meg  Hz     {GBW >=20 MHz}                 confirmed  {}
well_settle      well_buf     settle_time     max   200n   s      {settles to 1% within 200 ns into 20 pF of n-well} confirmed  {} {cload 20p settle_tol 0.01}
chain_sigma      compensator  sigma_ratio     max   0.3333 {}     {sigma/mu <= 1/3 of uncompensated (fixed-seed D2D + mismatch MC)} confirmed  {}
chain_tc         compensator  tc_pct_per_c    max   0.1    %/°C   {TC ≤0.1 %/°C from -20 to 80 °C} confirmed  {}
chain_line       compensator  line_pct_per_v  max   2      %/V    {line sensitivity <=2 %/V over 1.62-1.98 V} confirmed  {}
supply_gain      supply_amp   gain_db         min   70     dB     {>=60 dB DC gain}              revised    {line sensitivity: VDD may move 0.40 mV per volt of VBAT (S_VDD = -16.7 /V at -20 C), so the LDO needs >= 68 dB of DC loop gain without counting on the pass device, whose gain falls to a few V/V at the chain's peak current: docs/hand-analysis.md sections 7 and 9}
well_fwd_bias    compensator  nwell_fwd_bias  max   0.40   V      {n-well never forward-biased by more than a limit set at the first milestone} revised {set at the first milestone: 20 nA of p+/n-well junction current per inv_1 at ff 80 C (2 uA per 100-stage chain, 0.7 % of the current budget), a decade more every 88 mV beyond; substrate injection two orders below latch-up: docs/hand-analysis.md sections 3 and 9}
comp_startup     compensator  startup_time    max   100u   s      {(none: issue 5, start-up within a stated time)} added {VPWR within 1 % of its final value 100 us after the VBAT ramp ends, 1 us and 1 ms ramps: five times the reference core's own start-up, short against a battery ramp: docs/hand-analysis.md section 11}

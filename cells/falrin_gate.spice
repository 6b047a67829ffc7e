* Falrin full-rate gate and prescaler
.subckt falrin_gate vddf vss clk_int clk_en amp_ok clk_out clk_div

* local inverted clock
XMNCK ckb clk_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ one stage from clk_int keeps the clock pair skew near 20 ps
XMPCK ckb clk_int vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ one stage from clk_int keeps the clock pair skew near 20 ps

* While amp_ok is low every register is cleared and the enable latch is closed. amp_ok is a
* vdd level, which only turns the reset pull-ups harder off.

* divide-by-4 Johnson counter on rising edges, first bit
XMNJA1 q2b ckb jam vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ master input
XMPJA1 q2b clk_int jam vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ master input
XMNAJAM jamx jam stack_jam vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNBJAM stack_jam amp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPAJAM jamx jam vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPBJAM jamx amp_ok vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNJAMF jamf jamx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak master keeper
XMPJAMF jamf jamx vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak master keeper
XMNJA2 jamf clk_int jam vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMPJA2 jamf ckb jam vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMNJA3 jamx clk_int jas vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ slave input
XMPJA3 jamx ckb jas vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ slave input
XMNJAQ q1 jas vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ output, single devices for fast edges
XMPJAQ q1 jas vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ output, single devices for fast edges
XMNJASF jasf q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak slave keeper
XMPJASF jasf q1 vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak slave keeper
XMNJA4 jasf ckb jas vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPJA4 jasf clk_int jas vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPRJA jas amp_ok vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ reset pull-up, overrides the weak keeper
XMNQ1B q1b q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ complement for clk_div and the select decode
XMPQ1B q1b q1 vddf vddf sg13_lv_pmos w=1.2u l=0.13u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*1.2u+0.68u} ps={2*1.2u+0.68u} $ complement for clk_div and the select decode

* divide-by-4 Johnson counter, second bit
XMNJB1 q1 ckb jbm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ master input
XMPJB1 q1 clk_int jbm vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ master input
XMNAJBM jbmx jbm stack_jbm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNBJBM stack_jbm amp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPAJBM jbmx jbm vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPBJBM jbmx amp_ok vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNJBMF jbmf jbmx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak master keeper
XMPJBMF jbmf jbmx vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak master keeper
XMNJB2 jbmf clk_int jbm vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMPJB2 jbmf ckb jbm vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMNJB3 jbmx clk_int jbs vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ slave input
XMPJB3 jbmx ckb jbs vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ slave input
XMNJBQ q2 jbs vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ output, single devices for fast edges
XMPJBQ q2 jbs vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ output, single devices for fast edges
XMNJBSF jbsf q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak slave keeper
XMPJBSF jbsf q2 vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak slave keeper
XMNJB4 jbsf ckb jbs vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPJB4 jbsf clk_int jbs vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPRJB jbs amp_ok vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ reset pull-up, overrides the weak keeper
XMNQ2B q2b q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ Johnson feedback and select decode
XMPQ2B q2b q2 vddf vddf sg13_lv_pmos w=1.2u l=0.13u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*1.2u+0.68u} ps={2*1.2u+0.68u} $ Johnson feedback and select decode

* clk_div to the sequencer
XMNDIV clk_div q1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ few fF of bridge input
XMPDIV clk_div q1b vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ few fF of bridge input

* select flag, high in counter state 01
* It is registered from state 11, so the capture mux sees no decode delay after the clock edge.
XMNANXT nxt q1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ state 11 decode, a full period to settle
XMNBNXT nxt q2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ state 11 decode, a full period to settle
XMPANXT nxt q1b stack_nxt vddf sg13_lv_pmos w=2.4u l=0.13u ng=1 ad={2.4u*0.34u} as={2.4u*0.34u} pd={2*2.4u+0.68u} ps={2*2.4u+0.68u} $ state 11 decode, a full period to settle
XMPBNXT stack_nxt q2b vddf vddf sg13_lv_pmos w=2.4u l=0.13u ng=1 ad={2.4u*0.34u} as={2.4u*0.34u} pd={2*2.4u+0.68u} ps={2*2.4u+0.68u} $ state 11 decode, a full period to settle

* select register
XMNSL1 nxt ckb slm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ master input
XMPSL1 nxt clk_int slm vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ master input
XMNASLM slmx slm stack_slm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNBSLM stack_slm amp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPASLM slmx slm vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPBSLM slmx amp_ok vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNSLMF slmf slmx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak master keeper
XMPSLMF slmf slmx vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak master keeper
XMNSL2 slmf clk_int slm vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMPSL2 slmf ckb slm vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMNSL3 slmx clk_int sls vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ slave input
XMPSL3 slmx ckb sls vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ slave input
XMNSLQ sel sls vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ output, single devices for fast edges
XMPSLQ sel sls vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ output, single devices for fast edges
XMNSLSF slsf sel vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak slave keeper
XMPSLSF slsf sel vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak slave keeper
XMNSL4 slsf ckb sls vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPSL4 slsf clk_int sls vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPRSL sls amp_ok vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ reset pull-up, overrides the weak keeper
XMNSELB selb sel vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ mux control
XMPSELB selb sel vddf vddf sg13_lv_pmos w=1.2u l=0.13u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*1.2u+0.68u} ps={2*1.2u+0.68u} $ mux control

* take clk_en in the selected period, hold otherwise
XMNMXA clk_en sel dmx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ takes clk_en
XMPMXA clk_en selb dmx vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ takes clk_en
XMNMXB ena selb dmx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ holds the enable
XMPMXB ena sel dmx vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ holds the enable

* enable capture on the rising edge three periods after the clk_div rise
XMNCA1 dmx ckb cam vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMPCA1 dmx clk_int cam vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMNACAM camx cam stack_cam vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNBCAM stack_cam amp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPACAM camx cam vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPBCAM camx amp_ok vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNCAMF camf camx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak master keeper
XMPCAMF camf camx vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak master keeper
XMNCA2 camf clk_int cam vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMPCA2 camf ckb cam vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMNCA3 camx clk_int cas vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMPCA3 camx ckb cas vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMNCAQ ena cas vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ output, single devices for fast edges
XMPCAQ ena cas vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ output, single devices for fast edges
XMNCASF casf ena vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak slave keeper
XMPCASF casf ena vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak slave keeper
XMNCA4 casf ckb cas vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPCA4 casf clk_int cas vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPRCA cas amp_ok vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ reset pull-up, overrides the weak keeper

* enable latch, open while clk_int is low, so the gate opens and closes on a falling edge
* It stores the complement of the enable, so one inverter sits between the falling edge and en_r.
XMNENB enab ena vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ settles during the high phase, ahead of the latch
XMPENB enab ena vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ settles during the high phase, ahead of the latch
XMNCKL ckl clk_int vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ light inverted clock for the latch alone, opens it about 20 ps after the falling edge
XMPCKL ckl clk_int vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ light inverted clock for the latch alone, opens it about 20 ps after the falling edge
XMNLB1 enab ckl lb vss sg13_lv_nmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ latch input
XMPLB1 enab clk_int lb vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ latch input
XMNLBO en_r lb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ retimed enable into the clock AND
XMPLBO en_r lb vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ retimed enable into the clock AND
XMNLBK lbk en_r vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak latch keeper
XMPLBK lbk en_r vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak latch keeper
XMNLB2 lbk clk_int lb vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak latch keeper gate
XMPLB2 lbk ckl lb vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak latch keeper gate
XMPRLB lb amp_ok vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ reset pull-up closes the gate

* clock AND and output driver
XMNAG clkn clk_int stack_g vss sg13_lv_nmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMNBG stack_g en_r vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMPAG clkn clk_int vddf vddf sg13_lv_pmos w=4.5u l=0.13u ng=1 ad={4.5u*0.34u} as={4.5u*0.34u} pd={2*4.5u+0.68u} ps={2*4.5u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMPBG clkn en_r vddf vddf sg13_lv_pmos w=4.5u l=0.13u ng=1 ad={4.5u*0.34u} as={4.5u*0.34u} pd={2*4.5u+0.68u} ps={2*4.5u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMNOUT clk_out clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ 50 fF load, edges about 20 ps
XMPOUT clk_out clkn vddf vddf sg13_lv_pmos w=8u l=0.13u ng=1 ad={8u*0.34u} as={8u*0.34u} pd={2*8u+0.68u} ps={2*8u+0.68u} $ 50 fF load, edges about 20 ps
XCW1 clkn vss cparasitic c=2f $ driver input route
XCW2 clk_out vss cparasitic c=5f $ output route
.ends

* Falrin full-rate gate and prescaler
.subckt falrin_gate vddf vss clk_int clk_en amp_ok clk_out clk_div

* local inverted clock
XMNCK ckb clk_int vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ three quarters of the first cut for current, enough for the registers' clock gates; one stage from clk_int keeps the clock pair close
XMPCK ckb clk_int vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ three quarters of the first cut for current, enough for the registers' clock gates; one stage from clk_int keeps the clock pair close

* While amp_ok is low the select and capture registers are cleared and the enable latch is
* closed. amp_ok is a vdd level, which only turns the reset pull-ups harder off.

* divide-by-4 Johnson counter on rising edges
* Each bit is a true single-phase clocked flop, because the static master-slave flops took more
* than one period around the loop at ss and -20 C below 1.05 V on vddf and divided by 5. The
* counter has no reset, since each of its four states is part of its cycle. Its input stages are at
* half the first cut's widths for current. Halving the other stages too left the select flag late at
* slow_cold, and the gate stayed open through a power-down.
XMNFA1 fa1 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*0.5u+0.68u} ps={2*0.5u+0.68u} $ first stage, follows q2b while clk_int is low
XMPFA1 fax q2b vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ first stage, follows q2b while clk_int is low
XMPFA2 fa1 clk_int fax vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ first stage, follows q2b while clk_int is low
XMPFA3 fa2 clk_int vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ second stage, precharged while clk_int is low
XMNFA2 fa2 fa1 fay vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ second stage, evaluates on the rising edge
XMNFA3 fay clk_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ second stage, evaluates on the rising edge
XMPFA4 q1b fa2 vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ output stage, holds while clk_int is low
XMNFA4 q1b clk_int faz vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ output stage, holds while clk_int is low
XMNFA5 faz fa2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ output stage, holds while clk_int is low
XMNQ1 q1 q1b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ true output into the second bit and clk_div
XMPQ1 q1 q1b vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ true output into the second bit and clk_div
XMNK1 q1b q1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*0.3u+0.68u} ps={2*0.3u+0.68u} $ weak keeper, holds q1b if the clock stops
XMPK1 q1b q1 vddf vddf sg13_lv_pmos w=0.3u l=0.5u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*0.3u+0.68u} ps={2*0.3u+0.68u} $ weak keeper, holds q1b if the clock stops
XMNFB1 fb1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad={0.5u*0.34u} as={0.5u*0.34u} pd={2*0.5u+0.68u} ps={2*0.5u+0.68u} $ first stage, follows q1 while clk_int is low
XMPFB1 fbx q1 vddf vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ first stage, follows q1 while clk_int is low
XMPFB2 fb1 clk_int fbx vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ first stage, follows q1 while clk_int is low
XMPFB3 fb2 clk_int vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ second stage, precharged while clk_int is low
XMNFB2 fb2 fb1 fby vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ second stage, evaluates on the rising edge
XMNFB3 fby clk_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ second stage, evaluates on the rising edge
XMPFB4 q2b fb2 vddf vddf sg13_lv_pmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ output stage, holds while clk_int is low
XMNFB4 q2b clk_int fbz vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ output stage, holds while clk_int is low
XMNFB5 fbz fb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ output stage, holds while clk_int is low
XMNQ2 q2 q2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ keeper inverter only
XMPQ2 q2 q2b vddf vddf sg13_lv_pmos w=1.2u l=0.13u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*1.2u+0.68u} ps={2*1.2u+0.68u} $ keeper inverter only
XMNK2 q2b q2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*0.3u+0.68u} ps={2*0.3u+0.68u} $ weak keeper, holds q2b if the clock stops
XMPK2 q2b q2 vddf vddf sg13_lv_pmos w=0.3u l=0.5u ng=1 ad={0.3u*0.34u} as={0.3u*0.34u} pd={2*0.3u+0.68u} ps={2*0.3u+0.68u} $ weak keeper, holds q2b if the clock stops

* clk_div to the sequencer
XMNDVB q1d q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ keeps the bridge off the counter loop
XMPDVB q1d q1 vddf vddf sg13_lv_pmos w=1.2u l=0.13u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*1.2u+0.68u} ps={2*1.2u+0.68u} $ keeps the bridge off the counter loop
XMNDIV clk_div q1d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ few fF of bridge input
XMPDIV clk_div q1d vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ few fF of bridge input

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

* buffer clk_en onto vddf
* The sequencer's output cell is weak at ss and -20 C, and the mux shares its charge with dmx
* as sel rises, so dmx reached only 0.8 V before the capture edge. A local pair drives the mux.
XMNEI1 eni clk_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ light load on the sequencer's output
XMPEI1 eni clk_en vddf vddf sg13_lv_pmos w=1.2u l=0.13u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*1.2u+0.68u} ps={2*1.2u+0.68u} $ light load on the sequencer's output
XMNEI2 enl eni vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ drives the mux into dmx within a quarter period
XMPEI2 enl eni vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ drives the mux into dmx within a quarter period

* take clk_en in the selected period, hold otherwise
XMNMXA enl sel dmx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ takes clk_en
XMPMXA enl selb dmx vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ takes clk_en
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
XMNAG clkn clk_int stack_g vss sg13_lv_nmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMNBG stack_g en_r vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMPAG clkn clk_int vddf vddf sg13_lv_pmos w=3.4u l=0.13u ng=1 ad={3.4u*0.34u} as={3.4u*0.34u} pd={2*3.4u+0.68u} ps={2*3.4u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMPBG clkn en_r vddf vddf sg13_lv_pmos w=3.4u l=0.13u ng=1 ad={3.4u*0.34u} as={3.4u*0.34u} pd={2*3.4u+0.68u} ps={2*3.4u+0.68u} $ clk_int on the device next to the output, sized for equal edges
XMNOUT clk_out clkn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ 50 fF load, edges about 25 ps
XMPOUT clk_out clkn vddf vddf sg13_lv_pmos w=6u l=0.13u ng=1 ad={6u*0.34u} as={6u*0.34u} pd={2*6u+0.68u} ps={2*6u+0.68u} $ 50 fF load at three quarters of the first cut's width, about 25 uA less with the AND before it
XCW1 clkn vss cparasitic c=2f $ driver input route
XCW2 clk_out vss cparasitic c=5f $ output route

* estimated route loads
* Routes are taken at 0.2 fF/um. The nodes inside a series stack share their diffusion and have no route.
XCW3 clk_int vss cparasitic c=8f $ about 40 um of spine and stubs to the counter, the registers, the latch and the AND
XCW4 ckb vss cparasitic c=5f $ about 25 um to the select and capture registers
XCW5 ckl vss cparasitic c=1f $ about 5 um, the inverter sits at the latch
XCW6 fa2 vss cparasitic c=0.5f $ about 2 um inside the first bit
XCW7 fb2 vss cparasitic c=0.5f $ about 2 um inside the second bit
XCW8 q1 vss cparasitic c=3f $ about 15 um to the second bit, its keeper and the clk_div buffer
XCW9 q1b vss cparasitic c=2f $ about 10 um to its inverter, keeper and the state decode
XCW10 q2b vss cparasitic c=3f $ about 15 um back to the first bit, its keeper and the state decode
XCW11 clk_div vss cparasitic c=2f $ about 10 um to the edge of the block
.ends

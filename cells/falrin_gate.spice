* Falrin full-rate gate and prescaler
.subckt falrin_gate vddf vss clk_int clk_en amp_ok clk_out clk_div

* local clock pair and reset
XMNCK1 ckb clk_int vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad={3u*0.34u} as={3u*0.34u} pd={2*3u+0.68u} ps={2*3u+0.68u} $ one stage from clk_int keeps the clock pair skew near 20 ps
XMPCK1 ckb clk_int vddf vddf sg13_lv_pmos w=6u l=0.13u ng=1 ad={6u*0.34u} as={6u*0.34u} pd={2*6u+0.68u} ps={2*6u+0.68u} $ one stage from clk_int keeps the clock pair skew near 20 ps
XMNRST rst amp_ok vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ amp_ok is a vdd level, above vddf
XMPRST rst amp_ok vddf vddf sg13_lv_pmos w=1.2u l=0.13u ng=1 ad={1.2u*0.34u} as={1.2u*0.34u} pd={2*1.2u+0.68u} ps={2*1.2u+0.68u} $ amp_ok is a vdd level, above vddf

* divide-by-4 Johnson counter on falling edges, first bit
XMNJA1 q2b clk_int jam vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMPJA1 q2b ckb jam vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMNAJAM jamx jam stack_jam vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNBJAM stack_jam amp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPAJAM jamx jam vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPBJAM jamx amp_ok vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNJAMF jamf jamx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak master keeper
XMPJAMF jamf jamx vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak master keeper
XMNJA2 jamf ckb jam vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMPJA2 jamf clk_int jam vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMNJA3 jamx ckb jas vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMPJA3 jamx clk_int jas vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMNAJAS q1 jas vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave, Q held low by reset
XMNBJAS q1 rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave, Q held low by reset
XMPAJAS q1 jas stack_jas vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ slave, Q held low by reset
XMPBJAS stack_jas rst vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ slave, Q held low by reset
XMNJASF jasf q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak slave keeper
XMPJASF jasf q1 vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak slave keeper
XMNJA4 jasf clk_int jas vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPJA4 jasf ckb jas vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMNQ1B q1b q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ complement for clk_div
XMPQ1B q1b q1 vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ complement for clk_div

* divide-by-4 Johnson counter, second bit
XMNJB1 q1 clk_int jbm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMPJB1 q1 ckb jbm vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMNAJBM jbmx jbm stack_jbm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNBJBM stack_jbm amp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPAJBM jbmx jbm vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPBJBM jbmx amp_ok vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNJBMF jbmf jbmx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak master keeper
XMPJBMF jbmf jbmx vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak master keeper
XMNJB2 jbmf ckb jbm vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMPJB2 jbmf clk_int jbm vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMNJB3 jbmx ckb jbs vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMPJB3 jbmx clk_int jbs vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMNAJBS q2 jbs vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave, Q held low by reset
XMNBJBS q2 rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave, Q held low by reset
XMPAJBS q2 jbs stack_jbs vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ slave, Q held low by reset
XMPBJBS stack_jbs rst vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ slave, Q held low by reset
XMNJBSF jbsf q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak slave keeper
XMPJBSF jbsf q2 vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak slave keeper
XMNJB4 jbsf clk_int jbs vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPJB4 jbsf ckb jbs vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMNQ2B q2b q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ Johnson feedback and select decode
XMPQ2B q2b q2 vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ Johnson feedback and select decode

* clk_div to the sequencer
XMNDIV clk_div q1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ few fF of bridge input
XMPDIV clk_div q1b vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ few fF of bridge input

* select the falling edge three periods after the clk_div rise (counter state 01)
XMNASEL sel q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ decode of q1 low and q2 high
XMNBSEL sel q2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ decode of q1 low and q2 high
XMPASEL sel q1 stack_sel vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ decode of q1 low and q2 high
XMPBSEL stack_sel q2b vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ decode of q1 low and q2 high
XMNSELB selb sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ mux control
XMPSELB selb sel vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ mux control
XMNMXA clk_en sel dmx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ takes clk_en in the selected period
XMPMXA clk_en selb dmx vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ takes clk_en in the selected period
XMNMXB en_r selb dmx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ holds the enable otherwise
XMPMXB en_r sel dmx vddf sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*1u+0.68u} ps={2*1u+0.68u} $ holds the enable otherwise

* enable retimer on the falling edge
XMNRT1 dmx clk_int rtm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMPRT1 dmx ckb rtm vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ master input
XMNARTM rtmx rtm stack_rtm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNBRTM stack_rtm amp_ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPARTM rtmx rtm vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMPBRTM rtmx amp_ok vddf vddf sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*2u+0.68u} ps={2*2u+0.68u} $ master, set to one by reset
XMNRTMF rtmf rtmx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak master keeper
XMPRTMF rtmf rtmx vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak master keeper
XMNRT2 rtmf ckb rtm vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMPRT2 rtmf clk_int rtm vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ master keeper gate
XMNRT3 rtmx ckb rts vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMPRT3 rtmx clk_int rts vddf sg13_lv_pmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave input
XMNARTS en_r rts vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave, Q held low by reset
XMNBRTS en_r rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad={1.5u*0.34u} as={1.5u*0.34u} pd={2*1.5u+0.68u} ps={2*1.5u+0.68u} $ slave, Q held low by reset
XMPARTS en_r rts stack_rts vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ slave, Q held low by reset
XMPBRTS stack_rts rst vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ slave, Q held low by reset
XMNRTSF rtsf en_r vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ weak slave keeper
XMPRTSF rtsf en_r vddf vddf sg13_lv_pmos w=0.6u l=0.13u ng=1 ad={0.6u*0.34u} as={0.6u*0.34u} pd={2*0.6u+0.68u} ps={2*0.6u+0.68u} $ weak slave keeper
XMNRT4 rtsf clk_int rts vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate
XMPRT4 rtsf ckb rts vddf sg13_lv_pmos w=0.4u l=0.13u ng=1 ad={0.4u*0.34u} as={0.4u*0.34u} pd={2*0.4u+0.68u} ps={2*0.4u+0.68u} $ slave keeper gate

* clock AND and output driver
XMNAG clkn clk_int stack_g vss sg13_lv_nmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ clk_int on the device next to the output
XMNBG stack_g en_r vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ clk_int on the device next to the output
XMPAG clkn clk_int vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ clk_int on the device next to the output
XMPBG clkn en_r vddf vddf sg13_lv_pmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ clk_int on the device next to the output
XMNOUT clk_out clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad={4u*0.34u} as={4u*0.34u} pd={2*4u+0.68u} ps={2*4u+0.68u} $ 50 fF load, edges about 20 ps
XMPOUT clk_out clkn vddf vddf sg13_lv_pmos w=8u l=0.13u ng=1 ad={8u*0.34u} as={8u*0.34u} pd={2*8u+0.68u} ps={2*8u+0.68u} $ 50 fF load, edges about 20 ps
XCW1 clkn vss cparasitic c=2f $ driver input route
XCW2 clk_out vss cparasitic c=5f $ output route
.ends

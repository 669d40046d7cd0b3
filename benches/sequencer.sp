* Sequencer stimulus
* The bridges drive the harness's inputs in_code5 to in_code0 and in_top_e1
* to in_bot_e2. The deck sets the pulse's code in .param amplitude, and in
* .param reset_at the time at which rst_n falls for 2 us; a deck without a
* reset puts it past its run. signoff
* substitutes $ROOT only in the deck, so each deck holds the .model line of
* the sequencer itself:
*   .model sequencer d_cosim simulation="$ROOT/build/dcosim/sequencer.so"

* Clock, start and amplitude for the sequencer. After power-up the
* sequencer runs its reset shorting window of 5000 clock periods and is
* idle from rising edge 5004. The clock runs at 50 MHz until 110 us to pass
* that window in about 100.1 us, which no figure reads, and at 1 MHz from
* then on. After the switch from 50 MHz the 1 MHz rising edges fall half a
* microsecond after each whole one, where the decks' times expect them.
* Note that d_osc drops edges without an error at higher clocks with the
* decks' 0.5 us maximum step. In the pulse bench 125 MHz kept every edge,
* 150 MHz ended the window 836 periods late, and at 200 MHz it had not
* ended by 470 us.
aclock clock_select clk clock
vclock clock_select 0 pwl(0 0 110u 0 110.01u 1)
.model clock d_osc cntl_array=[0 1] freq_array=[50Meg 1Meg]
vstart start_level 0 pwl(0 0 120.2u 0 120.21u 1 121.2u 1 121.21u 0)
vreset reset_level 0 pwl(0 1 {reset_at} 1 {reset_at + 10n} 0 {reset_at + 2u} 0 {reset_at + 2.01u} 1)
vamplitude5 amplitude_level5 0 {floor(amplitude / 32) - 2 * floor(amplitude / 64)}
vamplitude4 amplitude_level4 0 {floor(amplitude / 16) - 2 * floor(amplitude / 32)}
vamplitude3 amplitude_level3 0 {floor(amplitude / 8) - 2 * floor(amplitude / 16)}
vamplitude2 amplitude_level2 0 {floor(amplitude / 4) - 2 * floor(amplitude / 8)}
vamplitude1 amplitude_level1 0 {floor(amplitude / 2) - 2 * floor(amplitude / 4)}
vamplitude0 amplitude_level0 0 {amplitude - 2 * floor(amplitude / 2)}
ainputs [start_level reset_level amplitude_level5 amplitude_level4 amplitude_level3 amplitude_level2
+ amplitude_level1 amplitude_level0] [start rst_n amplitude5 amplitude4 amplitude3 amplitude2
+ amplitude1 amplitude0] input_bridge
.model input_bridge adc_bridge in_low=0.5 in_high=0.5

* Sequencer. d_cosim lists a vector port most significant bit first.
asequencer [clk rst_n start amplitude5 amplitude4 amplitude3 amplitude2 amplitude1 amplitude0]
+ [sequence5 sequence4 sequence3 sequence2 sequence1 sequence0
+ enable_top_e1 enable_top_e2 enable_bot_e1 enable_bot_e2 busy] sequencer

* Code and enables onto the logic rail
aoutputs [sequence5 sequence4 sequence3 sequence2 sequence1 sequence0
+ enable_top_e1 enable_top_e2 enable_bot_e1 enable_bot_e2]
+ [in_code5 in_code4 in_code3 in_code2 in_code1 in_code0
+ in_top_e1 in_top_e2 in_bot_e1 in_bot_e2] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* held: LO_P/LO_N, CLK and PD held with no edges (static, noise), from the bench supply. Each pin sees
* the output resistance of the kit cell that drives it in the decks with edges (tt, from a .op of the
* cells with 100 uA drawn): LO_P high through clkinv_8's pull-up 300 ohm, LO_N low through its
* pull-down 240 ohm, CLK low through clkinv_8's pull-down 240 ohm (latches transparent), PD low
* through buf_8's pull-down 130 ohm.
RLOP vbench lo_p 300
RLON lo_n 0 240
RCLK clk 0 240
RPD pd 0 130

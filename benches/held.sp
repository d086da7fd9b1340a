* held: LO_P/LO_N, CLK and PD held with no edges (static, noise), from the bench supply. Each pin sees
* the output resistance of the kit cell that drives it in the decks with edges (tt, from a .op of each
* cell alone with 100 uA drawn): LO_P high through clkinv_4's pull-up 726 ohm, LO_N low through its
* pull-down 601 ohm, CLK low through clkinv_8's pull-down 294 ohm (latches transparent), PD low
* through buf_8's pull-down 178 ohm.
RLOP vbench lo_p 726
RLON lo_n 0 601
RCLK clk 0 294
RPD pd 0 178

import numpy as np
import pytest

from pacmix import decoder_check, decoder_spice, stimulus

KIT = """* kit
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__sdfbbp_1 CLK D RESET_B SCD SCE SET_B VGND VNB VPB VPWR
+ Q Q_N
.ends
"""


def test_kit_ports_in_spice_order_with_continuations():
    ports = decoder_spice.subckt_ports(KIT)
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__sdfbbp_1"][-2:] == ["Q", "Q_N"]


def test_declarations_keep_the_kit_order():
    ports = decoder_spice.subckt_ports(KIT)
    text = decoder_spice.declarations(["sky130_fd_sc_hd__dfrtp_1"], ports)
    assert "module sky130_fd_sc_hd__dfrtp_1 (CLK, D, RESET_B, VGND, VNB, VPB, VPWR, Q);" in text
    with pytest.raises(decoder_spice.DecoderSpiceError, match="not a subcircuit"):
        decoder_spice.declarations(["sky130_fd_sc_hd__nokit_1"], ports)


def test_check_refuses_a_miswired_or_short_instance():
    ports = decoder_spice.subckt_ports(KIT)
    good = (".SUBCKT pacmix_decoder CK D Q VGND VNB VPB VPWR\n"
            "X0 CK D n1 VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_1\n"
            "X1 VGND VPWR sky130_fd_sc_hd__tapvpwrvgnd_1\nV0 Q q2 DC 0\n.ENDS pacmix_decoder\n")
    assert decoder_spice.check(good, ports) == 2
    # the Verilog order (Q first) puts Q on CLK's place and VPWR on Q's
    verilog_order = good.replace("X0 CK D n1 VGND VNB VPB VPWR Q", "X0 Q CK D n1 VGND VNB VPB VPWR")
    with pytest.raises(decoder_spice.DecoderSpiceError, match="VGND on n1"):
        decoder_spice.check(verilog_order, ports)
    with pytest.raises(decoder_spice.DecoderSpiceError, match="7 nodes"):
        decoder_spice.check(good.replace(" VPWR Q sky130", " Q sky130"), ports)
    with pytest.raises(decoder_spice.DecoderSpiceError, match="does not end"):
        decoder_spice.check(good.replace("Q VGND VNB VPB VPWR\n", "Q VPWR VGND\n", 1), ports)


def test_decoder_check_expects_the_two_registers():
    pd = [1, 1, 0, 0, 0]
    codes = [0xA5, 0x7F, 0x80, 0x7F, 0xFF]
    words = decoder_check.expected_words(pd, codes)
    assert [stimulus.code_of(word) for word in words] == [0, 0, 0, 128, 127]
    assert list(words[3][:15]) == [1] * 8 + [0] * 7


def test_decoder_check_refuses_a_level_between_the_rails():
    t = np.linspace(0, 30e-9, 3001)
    with pytest.raises(ValueError, match="between the rails"):
        decoder_check.read_words(t, [np.full(t.shape, 0.9)], 1.8, 2)

import pytest

from benchlib import blocks

NETLIST = """* test blocks
.subckt ring vdd vss vctl band0 band1 band2 ph0 ph1
ndiode vctl vctl vdd vdd pmos_slvt nfin=40 l=42n $ diode
nheader rail vctl vdd vdd pmos_slvt nfin=160 l=42n $ header
cwrail rail vss {0.15f*wscale}
nup0 ph0 ph1 rail vdd pmos_lvt nfin=8
ndown0 ph0 ph1 vss vss nmos_lvt nfin=8
cwph ph0 vss {0.15f*wscale}
.ends ring
.subckt idac vdd vss nbias vctl irep code0 code1
+ code2
nbit vctl nbias vss vss nmos_lvt nfin=4
.ends idac
.subckt bias vdd vss en fast nbias
nref nbias nbias vss vss nmos_lvt nfin=4
.ends bias
"""


def test_subckt_ports_and_body():
    ports, body = blocks.subckt(NETLIST, "idac")
    assert ports == ["vdd", "vss", "nbias", "vctl", "irep", "code0", "code1", "code2"]
    assert body == ["nbit vctl nbias vss vss nmos_lvt nfin=4"]
    with pytest.raises(blocks.BlockError):
        blocks.subckt(NETLIST, "pfd")
    with pytest.raises(blocks.BlockError):
        blocks.subckt(".subckt pfd a b\nn1 a b 0 0 nmos_lvt nfin=1\n", "pfd")


def test_bus_order_and_gaps():
    assert blocks.bus(["vdd", "b2", "b0", "b1"], "b") == ["b0", "b1", "b2"]
    with pytest.raises(blocks.BlockError):
        blocks.bus(["b0", "b2"], "b")
    with pytest.raises(blocks.BlockError):
        blocks.bus(["vdd"], "b")


def test_connect_ties_bus_bits_to_the_code():
    ports = ["vdd", "code0", "code1", "code2", "out"]
    nodes = blocks.connect("x", ports, {"vdd": "vdd", "out": "y"}, {"code": (6, "hi", "lo")})
    assert nodes == ["vdd", "lo", "hi", "hi", "y"]
    with pytest.raises(blocks.BlockError):
        blocks.connect("x", ports, {"vdd": "vdd"}, {"code": (6, "hi", "lo")})
    with pytest.raises(blocks.BlockError):
        blocks.connect("x", ports, {"vdd": "vdd", "out": "y"}, {"code": (8, "hi", "lo")})


def test_wrappers_follow_the_ports():
    assert blocks.dac_bits(NETLIST) == 3
    assert blocks.band_bits(NETLIST) == 3
    dac = blocks.dac_side(NETLIST, 5)
    assert "xidac vdd vss nbias vctl irep vdd vss vdd idac" in dac
    assert "xbias vdd vss vdd vss nbias bias" in dac
    ring = blocks.ring_band(NETLIST, 1)
    assert ring.startswith(".subckt ring_band vdd vss vctl ph0 ph1")
    assert "xcore vdd vss vctl vdd vss vss ph0 ph1 ring" in ring
    with pytest.raises(blocks.BlockError):
        blocks.dac_side(NETLIST.replace("en fast", "en fast phase1"), 5)


def test_ring_vctl_keeps_the_devices_on_vctl():
    text, rail = blocks.ring_vctl(NETLIST, 73.5)
    assert rail == "rail"
    lines = text.split("\n")
    assert lines[0] == ".subckt ring_vctl vdd vss vctl"
    assert any(line.startswith("ndiode vctl vctl vdd vdd") for line in lines)
    assert any(line.startswith("nheader rail vctl vdd vdd") for line in lines)
    assert "cwrail rail vss {0.15f*wscale}" in lines
    assert "rload rail vss 73.5" in lines
    assert not any(line.startswith(("nup0", "ndown0", "cwph")) for line in lines)
    with pytest.raises(blocks.BlockError):
        blocks.ring_vctl(NETLIST, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.ring_vctl(NETLIST.replace("cwrail", "nextra other vctl vdd vdd pmos_slvt nfin=4\ncwrail"), 73.5)
    with pytest.raises(blocks.BlockError):
        blocks.ring_vctl(NETLIST.replace("vctl vctl vdd", "vctl vdd vdd").replace("rail vctl", "rail vdd"), 73.5)


def test_device_nodes():
    assert blocks.device_nodes("nheader rail vctl vdd vdd pmos_slvt nfin=160") == ["rail", "vctl", "vdd", "vdd"]
    assert blocks.device_nodes("cwrail rail vss {0.15f*wscale}") is None
    assert blocks.device_nodes("* nheader rail vctl vdd vdd pmos_slvt nfin=160") is None


def test_input_load_copies_the_gated_devices():
    text = """.subckt pfd vdd vss ref fb prst up dn
npfbin fbb fb vdd vdd pmos_lvt nfin=2 $ input
nnfbin fbb fb vss vss nmos_lvt nfin=2 $ input
cw2 fbb vss {0.15f*wscale}
nother x fbb vss vss nmos_lvt nfin=2
.ends pfd
.subckt bbpd vdd vss ref fb bb
npfbin fbb fb vdd vdd pmos_lvt nfin=2
cw2 fbb vss {0.15f*wscale}
.ends bbpd
"""
    load = blocks.input_load(text, "fb_load", [("pfd", "fb"), ("bbpd", "fb")]).split("\n")
    assert load[0] == ".subckt fb_load vdd vss in"
    assert load[-1] == ".ends fb_load"
    assert "npfbin_pfd fbb_pfd in vdd vdd pmos_lvt nfin=2 $ input" in load
    assert "nnfbin_pfd fbb_pfd in vss vss nmos_lvt nfin=2 $ input" in load
    assert "npfbin_bbpd fbb_bbpd in vdd vdd pmos_lvt nfin=2" in load
    assert "cw2_pfd fbb_pfd vss {0.15f*wscale}" in load and "cw2_bbpd fbb_bbpd vss {0.15f*wscale}" in load
    assert not any(line.startswith("nother") for line in load)
    with pytest.raises(blocks.BlockError):
        blocks.input_load(text, "x", [("pfd", "clk")])
    with pytest.raises(blocks.BlockError):
        blocks.input_load(text, "x", [("pfd", "prst")])

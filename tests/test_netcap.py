import pytest

from altstrobe import netcap

NETLIST = """* pi, extracted by Magic
.subckt pi ph0 le0 se1 ck_edge vdd vss
X0 p4 ph0 vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 p4 xmix_e_gep 2e-15
Cw1 p4 vss 10f
Cw2 xmix_e_gep le0 1.5e-15
Cw3 mep xmix_e_te 3e-15
Cw4 nbias vss 4e-15
Cw5 net_1_2 se1 0.5e-15
+
Rfloat0 net_1_2 0 1e15
.ends pi
"""


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "pi.spice"
    path.write_text(NETLIST)
    return path


def test_classes_sum_each_net(deck):
    caps, floating = netcap.read(deck)
    sums, count = netcap.by_class(caps, floating)
    fF = {name: round(c * 1e15, 6) for name, c in sums.items()}
    # p4: 2 + 10, gep: 2 + 1.5
    assert fF["cmos"] == 15.5 and count["cmos"] == 2
    assert fF["cml"] == 6.0 and count["cml"] == 2
    assert fF["bias"] == 4.0
    assert fF["static"] == 2.0
    assert fF["supply"] == 14.0
    assert fF["floating"] == 0.5


def test_flat_names():
    for net, name in [("p0", "cmos"), ("ph7", "cmos"), ("xmix_d_xmon_m1", "cmos"), ("xcv_e_outb", "cmos"),
                      ("xcv_d_ga", "cmos"), ("ck_data", "cmos"), ("mdn", "cml"), ("xcv_e_tlb", "cml"),
                      ("xmix_d_xu7_src", "cml"), ("ld7", "static"), ("so0b", "static"), ("nbias", "bias")]:
        assert netcap.classify(net) == name


def test_unknown_net_fails():
    with pytest.raises(ValueError):
        netcap.classify("xmix_e_spare")


def test_unread_line_fails(tmp_path):
    path = tmp_path / "pi.spice"
    path.write_text(NETLIST.replace("X0", "L0 p4 vss 1n\nX0"))
    with pytest.raises(ValueError):
        netcap.read(path)

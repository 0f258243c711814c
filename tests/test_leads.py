import pytest

from onelna import leads

from support import CASES


def test_base_inductances_read_from_table():
    assert leads.base_inductances(CASES / "lead_table.leads") == {"xq2a": 2.2, "xq2b": 3.5}


def test_each_cascode_base_gets_its_own_lead():
    text, count = leads.with_base_leads((CASES / "lead_core.spice").read_text(), 3.5)
    assert count == 2
    lines = text.splitlines()
    assert "X2 c2 x2_base_lead e2 vss npn13g2 nx=10" in lines
    assert "Lx2_lead x2_base_lead well_a 3.5p" in lines
    assert "Lx3_lead x3_base_lead well_b 3.5p" in lines
    # the input device and the base network keep their nets
    assert "X1 e2 b1 e1 vss npn13g2 nx=3" in lines
    assert "X4 well_a vss cap_cmim l=20.8u w=20.8u" in lines


def test_netlist_without_cascode_fails():
    with pytest.raises(leads.LeadError):
        leads.with_base_leads("X1 e2 b1 e1 vss npn13g2 nx=3\n", 2.2)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "bad.leads"
    table.write_text("xq2a base 9.1 0.58\n")
    with pytest.raises(leads.LeadError):
        leads.base_inductances(table)


def test_table_without_base_leads_fails(tmp_path):
    table = tmp_path / "none.leads"
    table.write_text("e1 mean\t66.00\t24.00\t27.70\t0.0300\n")
    with pytest.raises(leads.LeadError):
        leads.base_inductances(table)


def test_missing_run_folder_fails(tmp_path):
    assert leads.main([str(tmp_path / "nothing"), str(CASES / "lead_table.leads")]) == 1

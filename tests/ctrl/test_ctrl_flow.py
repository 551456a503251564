import json

import pytest

from legrim import ctrl_flow
from legrim.ctrl_flow import FlowError

ROUTER_REPORT = """\
violation type: Short
\tsrcs: net12 net13
\tbbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 VDD
\tbbox = ( 21.0, 8.5 ) - ( 21.1, 8.6 ) on Layer met2
"""

DATABASE = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>m1.1</name></category>
 </categories>
 <cells><cell><name>legrim_ctrl</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = "  <item><category>'m1.1'</category><cell>legrim_ctrl</cell><values><value>box: (0,0;1,1)</value></values></item>"

NETLIST = """\
module legrim_ctrl (clk, rst);
 input clk;
 output rst;
 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_  (.CLK(clknet), .D(a), .RESET_B(b), .Q(c));
 sky130_fd_sc_hd__dfstp_2 rst$_DFF_PN1_ (.CLK(clknet), .D(d), .SET_B(b), .Q(rst));
 sky130_fd_sc_hd__edfxtp_1 hold (.CLK(clknet), .D(e), .DE(f), .Q(g));
 sky130_fd_sc_hd__nand2_1 _12_ (.A(a), .B(c), .Y(d));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk), .X(clknet));
 sky130_fd_sc_hd__buf_4 place23 (.A(c), .X(b));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(c), .X(h));
 sky130_fd_sc_hd__dlxtp_1 latch (.GATE(clknet), .D(h), .Q(i));
endmodule
"""

DEF = """\
VERSION 5.8 ;
DESIGN legrim_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 25000 ) ;
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_router_report_counts_each_violation(tmp_path):
    assert ctrl_flow.route_drc_errors(write(tmp_path, "drc.rpt", ROUTER_REPORT)) == 2
    assert ctrl_flow.route_drc_errors(write(tmp_path, "empty.rpt", "")) == 0
    with pytest.raises(FlowError):
        ctrl_flow.route_drc_errors(tmp_path / "missing.rpt")


def test_route_metrics(tmp_path):
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}
    assert ctrl_flow.route_metrics(write(tmp_path, "route.json", json.dumps(metrics))) == (3, 1)
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(FlowError):
        ctrl_flow.route_metrics(write(tmp_path, "short.json", json.dumps(metrics)))
    with pytest.raises(FlowError):
        ctrl_flow.route_metrics(write(tmp_path, "garbled.json", '{"detailedroute__route'))


def test_gds_drc_database(tmp_path):
    clean = write(tmp_path, "clean.lyrdb", DATABASE.format(items=""))
    dirty = write(tmp_path, "dirty.lyrdb", DATABASE.format(items="\n".join([ITEM] * 3)))
    assert ctrl_flow.gds_drc_errors(clean) == 0
    assert ctrl_flow.gds_drc_errors(dirty) == 3
    with pytest.raises(FlowError):
        ctrl_flow.gds_drc_errors(write(tmp_path, "cut.lyrdb", DATABASE.format(items=ITEM)[:200]))
    with pytest.raises(FlowError):
        ctrl_flow.gds_drc_errors(write(tmp_path, "other.xml", "<report><items/></report>"))


def test_flip_flops_count_registers_and_latches_only(tmp_path):
    assert ctrl_flow.flip_flops(write(tmp_path, "final.v", NETLIST)) == 4
    with pytest.raises(FlowError):
        ctrl_flow.flip_flops(write(tmp_path, "other.v", NETLIST.replace("legrim_ctrl", "other")))


def test_die_area(tmp_path):
    assert ctrl_flow.die_area_um2(write(tmp_path, "final.def", DEF)) == pytest.approx(1000.0)
    with pytest.raises(FlowError):
        ctrl_flow.die_area_um2(write(tmp_path, "cut.def", DEF.replace("DIEAREA", "DIE")))


def test_worst_slack_keeps_sign_and_unit():
    assert ctrl_flow.worst_slack_ns("worst_slack_s = 1.5e-09\n") == pytest.approx(1.5)
    assert ctrl_flow.worst_slack_ns("report\nworst_slack_s = -2.0e-10\n") == pytest.approx(-0.2)


def test_worst_slack_refuses_bad_runs():
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack_ns("no slack here\n")
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack_ns("worst_slack_s = 1e-9\nworst_slack_s = 2e-9\n")
    # an unconstrained design reports an infinite slack
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack_ns("worst_slack_s = 1e+30\n")
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack_ns("Warning: There is 1 input port missing set_input_delay.\n"
                                 "worst_slack_s = 1e-9\n")

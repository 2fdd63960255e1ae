import pytest

from flow import figures


# SLACK
def test_slack_known_values():
    assert figures.read_slack("setup_ns 799998.95\nhold_ns 0.3016\n") == (799998.95, 0.3016)


def test_slack_order_of_lines():
    assert figures.read_slack("hold_ns -0.02\nsetup_ns 12.5\n") == (12.5, -0.02)


def test_worst_slack_either_order():
    assert figures.worst_slack(5.0, 0.2) == 0.2
    assert figures.worst_slack(0.2, 5.0) == 0.2
    assert figures.worst_slack(-1.0, 0.3) == -1.0


@pytest.mark.parametrize("text", [
    "",
    "setup_ns 1.0\n",
    "setup_ns 1.0\nhold_ns\n",
    "setup_ns 1.0\nhold_ns abc\n",
    "setup_ns 1.0\nhold_ns 1e30\n",
    "setup_ns 1.0\nhold_ns inf\n",
    "setup_ns 1.0\nhold_ns 0.1\nhold_ns 0.2\n",
])
def test_slack_missing_or_garbled(text):
    with pytest.raises(figures.FlowError):
        figures.read_slack(text)


# ROUTING
def route_metrics(drc=0, nets=0, pins=0):
    return {
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": nets,
        "detailedroute__antenna__violating__pins": pins,
    }


def test_route_counts_in_order():
    assert figures.route_violations(route_metrics(3, 2, 1)) == (3, 2, 1)
    assert figures.route_violations(route_metrics(1, 2, 3)) == (1, 2, 3)


@pytest.mark.parametrize("value", [None, -1, 1.5, "0", True])
def test_route_metric_garbled(value):
    metrics = route_metrics()
    metrics["detailedroute__antenna__violating__nets"] = value
    with pytest.raises(figures.FlowError):
        figures.route_violations(metrics)


def test_route_metric_missing():
    metrics = route_metrics()
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(figures.FlowError):
        figures.route_violations(metrics)


# KLAYOUT
def lyrdb(*items):
    entries = "".join(f"<item><category>'{name}'</category><values><value>box</value></values></item>"
                      for name in items)
    return f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>5.16. M1.b: Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j</name><description>5.16. M1.j: Min. global Metal1 density [%]: 35.00.</description></category>
  <category><name>M1.k</name><description>5.16. M1.k: Max. global Metal1 density [%]: 60.00.</description></category>
  <category><name>AFil.g2</name><description>5.6. AFil.g2: Min. Activ coverage ratio for any 800 x 800 um2 chip area [%]: 25.00.</description></category>
  <category><name>M3Fil.k</name><description>5.18. M3Fil.k: Max. Metal3 and Metal3:filler coverage ratio for any 800 x 800 um2 chip area [%]: 75.00.</description></category>
 </categories>
 <items>{entries}</items>
</report-database>
"""


def test_klayout_leaves_out_listed_fill_rules():
    assert figures.klayout_violations(lyrdb("M1.b", "M1.b", "M1.j", "AFil.g2")) == (2, 2)
    assert figures.klayout_violations(lyrdb("M1.j")) == (0, 1)
    assert figures.klayout_violations(lyrdb()) == (0, 0)


def test_klayout_counts_maximum_density_rules():
    assert figures.klayout_violations(lyrdb("M1.k")) == (1, 0)
    assert figures.klayout_violations(lyrdb("M3Fil.k", "M1.j", "M1.k")) == (2, 1)


def test_klayout_unknown_rule():
    with pytest.raises(figures.FlowError):
        figures.klayout_violations(lyrdb("M9.z"))


@pytest.mark.parametrize("text", ["", "<report-database>", "<other/>",
                                  "<report-database><categories/></report-database>"])
def test_klayout_garbled(text):
    with pytest.raises(figures.FlowError):
        figures.klayout_violations(text)

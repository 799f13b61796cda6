# libas_header: the sleep header

| port | meaning |
|---|---|
| VDD | array supply, always on |
| VDDP | periphery supply |
| SLEEP | 1: the header is off and VDDP floats down |

## Operation

`fingers` sg13_lv_pmos of `header_w` each, in parallel, source VDD, drain VDDP, gate SLEEP, body
VDD. The SPICE writes one card per finger (Xh1 .. XhN), so LVS compares N parallel devices with the
N drawn ones.

## Floorplan

From the bottom up: an NWell tie (ntap) under the VDD rail on Metal1, then one row of single-finger
devices drawn in turn VDD, VDDP and VDDP, VDD, so that each pair of neighbours shares a net and joins
by a Metal1 bridge over the Act.b gap between their Activs. The VDD columns run down into the rail.
Via1 on each VDDP column goes up to the VDDP line on Metal2, which spans the cell over the row. The
gate pads above the row sit on the SLEEP line on Metal1, edge to edge. One NWell holds the devices
and the tie (DR-4).

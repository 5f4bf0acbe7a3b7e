# tspc_div2 device sizes in um, read by netlist.tcl and by the layout script
# w is the total width over nf fingers

namespace eval tspc_div2 {
    variable devices {
        clk_inv1_p       {w 0.60 l 0.13 nf 1}
        clk_inv1_n       {w 0.30 l 0.13 nf 1}
        clk_inv2_p       {w 1.50 l 0.13 nf 1}
        clk_inv2_n       {w 0.75 l 0.13 nf 1}

        s1_data_p        {w 1.00 l 0.13 nf 1}
        s1_clock_p       {w 1.00 l 0.25 nf 1}
        s1_data_n        {w 0.50 l 0.13 nf 1}

        s2_precharge_p   {w 1.00 l 0.13 nf 1}
        s2_evaluate_n    {w 1.00 l 0.13 nf 1}
        s2_clock_n       {w 1.00 l 0.13 nf 1}

        s3_pullup_p      {w 1.50 l 0.25 nf 1}
        s3_clock_n       {w 0.60 l 0.13 nf 1}
        s3_pulldown_n    {w 0.60 l 0.13 nf 1}

        out_inv1_p       {w 0.90 l 0.13 nf 1}
        out_inv1_n       {w 0.65 l 0.13 nf 1}
        out_inv2_p       {w 3.00 l 0.13 nf 1}
        out_inv2_n       {w 0.75 l 0.13 nf 1}
    }
}

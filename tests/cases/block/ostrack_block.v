// ostrack_block: a small sensor front end that uses every logic cell of an ostrack library.
//
// Four slow, noisy comparator outputs are cleaned by Schmitt triggers, gated by `en`,
// counted (popcount) and compared with a threshold; a structural corner makes the
// remaining cells appear exactly once, and the two level shifters (lssa_1, lsdcvs_1) take
// the alarm and the flag up to 1.8 V. The library prefix is not written here: every
// cell is a macro from ostrack_cells.vh, which `python -m ostrack.pnr` generates per
// template (`define OSTRACK_INV_1 ostrack_t272__inv_1, ...), so one source serves both.
// Instances marked (* keep *) are also set dont_touch in OpenROAD, so the resizer cannot
// remove or resize them; the rest is synthesised (ABC maps it onto the same library).
`include "ostrack_cells.vh"

module ostrack_block (
    input  wire [3:0] s_raw,    // comparator outputs
    input  wire [3:0] thr,      // alarm threshold (number of active sensors)
    input  wire       en,       // front-end enable
    output wire [2:0] count,    // active sensors
    output wire       alarm,    // count >= thr
    output wire       flag,     // s2 & (s0 | s1), through the structural corner
    output wire       any_n,    // no sensor active (structural)
    output wire       cfg_hi,   // tie-high to the pad ring
    output wire       cfg_lo,   // tie-low to the pad ring
    output wire       alarm_hv, // alarm at the 1.8 V level (lssa_1)
    output wire       flag_hv   // flag at the 1.8 V level (lsdcvs_1)
);
    // ---- input conditioning: one Schmitt trigger per comparator (inverting)
    wire [3:0] s_n;
    (* keep *) `OSTRACK_SCHMITT_1 u_st0 (.A(s_raw[0]), .Y(s_n[0]));
    (* keep *) `OSTRACK_SCHMITT_1 u_st1 (.A(s_raw[1]), .Y(s_n[1]));
    (* keep *) `OSTRACK_SCHMITT_1 u_st2 (.A(s_raw[2]), .Y(s_n[2]));
    (* keep *) `OSTRACK_SCHMITT_1 u_st3 (.A(s_raw[3]), .Y(s_n[3]));

    // ---- synthesised datapath
    wire [3:0] s = ~s_n & {4{en}};
    wire [2:0] cnt = s[0] + s[1] + s[2] + s[3];
    wire       ge = ({1'b0, cnt} >= thr);

    // ---- structural corner: each remaining logic cell once
    wire n01, a23, y_aoi, y_inv, flag_i;
    (* keep *) `OSTRACK_NOR2_1   u_nor  (.A(s[0]), .B(s[1]), .Y(n01));      // neither s0 nor s1
    (* keep *) `OSTRACK_NAND2_1  u_nand (.A(s[2]), .B(s[3]), .Y(a23));      // not both s2, s3
    (* keep *) `OSTRACK_A21OI_1  u_aoi  (.A1(n01), .A2(a23), .B1(s[2]), .Y(y_aoi));
    (* keep *) `OSTRACK_INV_1    u_inv1 (.A(n01), .Y(y_inv));               // s0|s1
    (* keep *) `OSTRACK_INV_2    u_inv2 (.A(y_aoi), .Y(flag_i));
    (* keep *) `OSTRACK_BUF_1    u_buf1 (.A(flag_i & y_inv), .X(flag));
    (* keep *) `OSTRACK_BUF_2    u_buf2 (.A(~(y_inv | s[2] | s[3])), .X(any_n));
    (* keep *) `OSTRACK_BUF_4    u_buf4 (.A(ge), .X(alarm));
    (* keep *) `OSTRACK_TIEHI_1  u_hi   (.HI(cfg_hi));
    (* keep *) `OSTRACK_TIELO_1  u_lo   (.LO(cfg_lo));

    // ---- level shifters (double height): 0.4 V logic in (A, VDDL domain), 1.8 V out (X,
    // VPWR domain). VDDL is a block supply of its own, delivered by the PDN to each
    // shifter's met2 strap; VPWR/VGND are the block's one grid (see reports/pnr.md).
    // Each A is driven by a kept buffer (its net has a dont_touch driver and dont_touch
    // loads, so the resizer leaves it alone instead of failing on it).
    (* keep *) `OSTRACK_LSSA_1   u_lssa   (.A(alarm), .X(alarm_hv));
    (* keep *) `OSTRACK_LSDCVS_1 u_lsdcvs (.A(flag), .X(flag_hv));

    assign count = cnt;
endmodule

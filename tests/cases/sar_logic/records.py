"""Records and traces for the tests of the every-code check and of the bench's port rules."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# a record of codes 767 and 256 as the bench writes it, with the states written out from the codes' bits
GOOD = (HERE / "record_767_256.txt").read_text()
CODES = (767, 256)

# edits of the good record: the text replaced, its replacement, and words of the problem
EDITS = {
    "up_down_swapped": ("strobe 181750 100000000 000000000\n", "strobe 181750 000000000 100000000\n",
                        "code 256: at strobe 1 "),
    "wrong_capacitor": ("strobe 117750 010000000 101000000\n", "strobe 117750 010000000 100100000\n",
                        "code 767: at strobe 3 "),
    "missing_strobe": ("strobe 122000 010000000 101100000\n", "", "code 767: 9 strobes, not 10"),
    "extra_strobe": ("end 165000", "strobe 150000 010000000 101111111\nend 165000", "code 767: 11 strobes, not 10"),
    "x_on_p_up": ("strobe 198750 101110000", "strobe 198750 1011x0000", "code 256: X or Z on P_UP (1011x0000)"),
    "z_on_p_down": ("strobe 130500 010000000 101111000", "strobe 130500 010000000 1011z1000",
                    "code 767: X or Z on P_DOWN (1011z1000)"),
    "z_on_d": ("end 165000 1011111111 1", "end 165000 10111111z1 1", "code 767: X or Z on D"),
    "x_on_done": ("end 237500 0100000000 1", "end 237500 0100000000 x", "code 256: X or Z on DONE"),
    "unknown_output": ("end 165000", "unknown 150000 COMP_CLK x\nend 165000", "X or Z on COMP_CLK (x) at 150000 ps"),
    "wrong_d": ("end 237500 0100000000 1", "end 237500 0100000001 1", "code 256: D is 0100000001"),
    "done_low": ("end 165000 1011111111 1", "end 165000 1011111111 0", "code 767: DONE low"),
    "garbled_line": ("strobe 186000 100000000 010000000", "strobe 186000 100000000 0100000o0",
                     "line 17: can't be parsed"),
    "short_value": ("strobe 186000 100000000", "strobe 186000 10000000", "line 17: P_UP has 8 bits, not 9"),
    "missing_end": ("end 165000 1011111111 1\n", "", "line 13: code 767 has no end line"),
    "strobe_outside": ("conversion 256\n", "strobe 170000 000000000 000000000\nconversion 256\n",
                       "line 14: strobe outside a conversion"),
    "time_backwards": ("strobe 113500", "strobe 103500", "line 5: time 103500 ps is before 109250 ps"),
    "code_out_of_range": ("conversion 767", "conversion 1024", "code 1024 is outside 0..1023"),
    "missing_code": ("conversion 256\n" + GOOD.split("conversion 256\n")[1], "total 1\n",
                     "1 conversions, 2 expected in order, missing [256]"),
    "repeated_code": ("conversion 256", "conversion 767", "missing [256]"),
    "total_wrong": ("total 2", "total 3", "total says 3 conversions, the record holds 2"),
    "no_total": ("total 2\n", "", "no total line"),
    "after_total": ("total 2\n", "total 2\nconversion 5\n", "follows the total"),
    "wrong_header": ("sar_logic record 1", "sar_logic record 2", "does not begin with 'sar_logic record 1'"),
    "truncated_at_line": ("conversion 256\n" + GOOD.split("conversion 256\n")[1], "", "no total line"),
    "truncated_in_line": ("5750 101111111 010000000\nend 237500 0100000000 1\ntotal 2\n", "57", "cut short"),
    "empty": (GOOD, "", "is empty"),
}


def edited(name):
    old, new, _ = EDITS[name]
    if GOOD.count(old) != 1:
        raise ValueError(f"{name}: {old!r} is not in the good record once")
    return GOOD.replace(old, new)


# a short trace of the bench (time in ps, then CLK_SAMPLE COMP_CLK VALID COMP_P COMP_N P_UP
# P_DOWN D DONE) that keeps every port rule, and edits that break one each
TRACE = """\
0 0 x 0 0 0 xxxxxxxxx xxxxxxxxx xxxxxxxxxx x
1000 1 x 0 0 0 xxxxxxxxx xxxxxxxxx xxxxxxxxxx x
1000 1 0 0 0 0 000000000 000000000 xxxxxxxxxx 0
2000 0 1 0 0 0 000000000 000000000 xxxxxxxxxx 0
2200 0 1 0 1 0 000000000 000000000 xxxxxxxxxx 0
2250 0 1 1 1 0 000000000 000000000 xxxxxxxxxx 0
2250 0 0 1 1 0 000000000 100000000 xxxxxxxxxx 0
2350 0 0 0 0 0 000000000 100000000 xxxxxxxxxx 0
3350 0 1 0 0 0 000000000 100000000 xxxxxxxxxx 0
4000 1 0 0 0 0 000000000 000000000 1000000000 0
5000 0 1 0 0 0 000000000 000000000 1000000000 0
6000 1 0 0 0 0 000000000 000000000 1000000000 0
"""

TRACE_EDITS = {
    "up_and_down": ("2250 0 0 1 1 0 000000000 100000000", "2250 0 0 1 1 0 100000000 100000000",
                    "both high for capacitors [8]"),
    "plate_while_tracking": ("4000 1 0 0 0 0 000000000 000000000", "4000 1 0 0 0 0 000000000 000000001",
                             "while CLK_SAMPLE is high"),
    "strobe_while_tracking": ("6000 1 0", "6000 1 1", "COMP_CLK 1 while CLK_SAMPLE is high"),
    "strobe_while_valid": ("3350 0 1 0", "3350 0 1 1", "COMP_CLK rises while VALID is 1"),
    "x_strobe_while_tracking": ("4000 1 0", "4000 1 x", "COMP_CLK x while CLK_SAMPLE is high"),
}

UNKNOWN_EDITS = {
    "x_on_comp_clk": ("2350 0 0", "2350 0 x", "2350 ps: COMP_CLK is x"),
    "z_on_p_up": ("3350 0 1 0 0 0 000000000", "3350 0 1 0 0 0 00000z000", "3350 ps: P_UP is 00000z000"),
    "x_on_d_after_second_edge": ("5000 0 1 0 0 0 000000000 000000000 1000000000",
                                 "5000 0 1 0 0 0 000000000 000000000 100000000x", "5000 ps: D is 100000000x"),
    "x_on_done_while_converting": ("2200 0 1 0 1 0 000000000 000000000 xxxxxxxxxx 0",
                                   "2200 0 1 0 1 0 000000000 000000000 xxxxxxxxxx x", "2200 ps: DONE is x"),
}


def trace_edited(edits, name):
    old, new, _ = edits[name]
    if TRACE.count(old) != 1:
        raise ValueError(f"{name}: {old!r} is not in the trace once")
    return TRACE.replace(old, new)

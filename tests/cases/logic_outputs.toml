# Testbench outputs read by kirq.logic.count: the count it reads, or none where the output must fail

[[output]]
case  = "count after diagnostics"
name  = "mismatches"
count = 3
text  = """
MISMATCH 139.000 ns start-up, before rising edge: trim_code 10 cal_en 1, model trim_code 10 cal_en 0
MISMATCH 159.000 ns start-up, before rising edge: trim_code 10 cal_en 1, model trim_code 10 cal_en 0
MISMATCH 46622.000 ns early writes, second edge: trim_code 4 cal_en 1, expected trim_code 11
mismatches = 3
benches/logic/trim_ctrl_tb.sv:303: $finish called at 127047000 (1ps)
"""

[[output]]
case  = "other count beside it"
name  = "unknown_outputs"
count = 0
text  = """
mismatches = 2
unknown_outputs = 0
"""

[[output]]
case  = "missing line"
name  = "mismatches"
text  = """
MISMATCH 139.000 ns start-up, before rising edge: trim_code 10 cal_en 1, model trim_code 10 cal_en 0
benches/logic/trim_ctrl_tb.sv:303: $finish called at 127047000 (1ps)
"""

[[output]]
case  = "empty output"
name  = "unknown_outputs"
text  = ""

[[output]]
case  = "colon for the equals sign"
name  = "mismatches"
text  = "mismatches: 0\n"

[[output]]
case  = "no spaces"
name  = "mismatches"
text  = "mismatches=0\n"

[[output]]
case  = "value cut off"
name  = "mismatches"
text  = "mismatches = \n"

[[output]]
case  = "real value"
name  = "mismatches"
text  = "mismatches = 0.0\n"

[[output]]
case  = "negative value"
name  = "mismatches"
text  = "mismatches = -1\n"

[[output]]
case  = "text after the value"
name  = "unknown_outputs"
text  = "unknown_outputs = 0 of 6\n"

[[output]]
case  = "two lines that agree"
name  = "mismatches"
text  = """
mismatches = 0
mismatches = 0
"""

[[output]]
case  = "two lines that differ"
name  = "unknown_outputs"
text  = """
unknown_outputs = 4
unknown_outputs = 0
"""

# ----------------------------------------------------------------------------
# paper_mismatches.toml   enumerator against Tables II and IV, with reasons
# ----------------------------------------------------------------------------
# figure is one of er_sum, er_cout, red, ed_bits and ed_largest. paper and
# enumerator are written as the paper writes the figure.

[[mismatch]]
cell       = "LCAFA2"
figure     = "ed_largest"
paper      = 4
enumerator = 2
reason     = """Table IV gives ED = 4, which is the count of wrong output bits over \
the 8 vectors (two Sum and two Cout) and 16 times its own RED. Equation 1 with \
R = 2 Cout + Sum is at most 2 on any one vector, where Cout alone is wrong \
(C B A = 011 and 100), and 1 where Sum alone is wrong (101 and 111)."""

[[mismatch]]
cell       = "LCAFA3"
figure     = "ed_largest"
paper      = 4
enumerator = 2
reason     = """Table IV gives ED = 4, which is the count of wrong output bits over \
the 8 vectors (two Sum and two Cout) and 16 times its own RED. Equation 1 with \
R = 2 Cout + Sum is at most 2 on any one vector, where Cout alone is wrong \
(C B A = 011 and 100), and 1 where Sum alone is wrong (101 and 110)."""

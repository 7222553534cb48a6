# Comparator: latch memory through the output stage

The latch core is equalized in the offset phase, so its result has to be held somewhere else until the logic samples comp_out at the end of the count. Our first cut held it on clocked inverters on vddl driven from la and lb. With zero input the decisions alternated 1, 0, 1, 0 from count to count, although the preamp output at the strobe was about -13 mV in every count. The hold node kept the last result, and when rst rose and the clock transistors connected it to the inner node, the step coupled through the gate-drain capacitance of the data transistors into la or lb by more than the preamp signal.

Clearing the hold nodes in compare stopped the alternation but moved the problem into compare. The hold nodes were then stepped from the last result to 0 V at the start of compare, while la and lb were connected to the preamp, so the preamp output started each compare with a kick whose sign was the last decision. The resolution bench saw this as a trip point moved by about 2 mV and as hysteresis of about 0.2 mV.

We now pass the result through small transmission gates that are on in the reset phase only, onto nodes da and db that are cleared in compare, while those gates are open. The inverters on vddl sit behind da. At the strobe da and db are both at 0 V, so they load la and lb alike, and nothing that depends on the last decision touches la, lb or the preamp outputs.

# Tiles and macro

The tiles and the 32-bit macro are not built yet. adder32_static is not built (architecture, Tiles and macro), so the static comparison is that of the tiles. This note holds the rules that they must meet beyond the architecture's plan, so that the tiler, the benches and the datasheet start from them. Each rule has a row in signoff/pending until its bench checks it.

## Halo

Nothing else may be placed against a block's edge. Kit DRC runs made during the review of the drawn template showed that a 1.2 V kit cell resting on a block's VSS edge fails pSD.j1, that a kit cell whose VDD edge lies 0.42 um from a block's VSS edge fails NW.d1 and shorts the rails (0.66 um was clean), and that NW.b1 asks for 1.80 um of PWell between a block's NWell and a kit cell's at a row end. The block LEF will carry a halo that keeps these spaces, and the tiler's DRC runs will confirm it.

## adder32_dyn

The macro uses a four-phase bundled-data handshake (the broad protocol of "Reconfigurable Latch Controllers for Low Power Asynchronous Circuits", section 2).

| port | direction | description |
|---|---|---|
| REQ | input | request, four-phase |
| ACK | output | rises when every bit has its carry, falls once every carry rail has returned to zero |
| A[31:0], A_N[31:0] | input | operand A and its complement |
| B[31:0], B_N[31:0] | input | operand B and its complement |
| CI | input | carry in, bundled with the operands |
| S[31:0] | output | sum, valid from ACK rising until REQ falls |
| CO | output | carry out, valid from ACK rising until REQ falls |
| VDD, VSS | supply | 3.3 V |

S and CO precharge to 0 as soon as REQ falls, while ACK is still high for about another nanosecond. A receiver must therefore capture S and CO before it lowers REQ. A latch that is open while ACK is high, or a register clocked by ACK falling, stores the precharged zeros. The operands and CI must be stable from REQ rising until ACK falls.

The adder32 bench checks every S bit from ACK rising up to REQ falling, not only at ACK rising.

S and CO leave the macro straight from the output inverters of hvd_sum and hvd_carry, and completion does not observe them. The datasheet will state a maximum load on S and CO, and sum_margin is measured at every corner with every S and CO at that load and ACK unloaded. The load is set once the bench has measured the slack from the last carry to ACK.

## tile8_static

DONE must fall only when every VO line is low. An AND of the VO lines falls with the first of them and rises again too early when the next operands leave the upper bits propagating on stale valid bits. tile8_static therefore collects VO in both directions, as the dynamic macro collects C_valid: an AND tree for DONE rising and an OR tree for all VO low, joined by an hvd_celem_a.

tile8_static is benched with an environment that answers at once, including the pair A = 0xFF, B = 0 followed by A = 0xF8, B = 0x08, whose bits 4 to 7 propagate in both cycles.

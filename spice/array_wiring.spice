*------------------------------------------------------------------------------
* array_wiring.spice  Bottom-plate wiring of one drawn array side
*------------------------------------------------------------------------------
* The replica is not drawn, so each of its schematic arrays carries this copy of
* a drawn core array's bottom-plate wiring. The values are the wire capacitors
* on the bottom plates of the extracted core (netlists/core.spice of run
* build/nodecap-f23-base-tt, 2026-12-24), averaged over C1p, C1n, C2p and C2n,
* which agree to 0.01 fF. Wire to a code line goes to ground, because the code
* buffers hold the lines.
.subckt array_wiring top vss bot0 bot1 bot2 bot3 bot4 bot5

* top-plate straps over each bit (build/nodecap-f23-base-tt, 2026-12-24)
ct0   top   bot0   1.98f
ct1   top   bot1   3.97f
ct2   top   bot2   7.90f
ct3   top   bot3  15.90f
ct4   top   bot4  30.67f
ct5   top   bot5  59.80f

* bottom plates to ground and code lines (same run)
cg0   bot0  vss    4.07f
cg1   bot1  vss    3.27f
cg2   bot2  vss    6.80f
cg3   bot3  vss   12.75f
cg4   bot4  vss   22.32f
cg5   bot5  vss   52.91f

* bottom plate to bottom plate (same run)
cc01  bot0  bot1   5.15f
cc02  bot0  bot2   0.49f
cc03  bot0  bot3   0.73f
cc04  bot0  bot4   1.16f
cc05  bot0  bot5   0.28f
cc12  bot1  bot2   2.39f
cc13  bot1  bot3   3.08f
cc14  bot1  bot4   1.18f
cc15  bot1  bot5   0.47f
cc23  bot2  bot3  10.00f
cc24  bot2  bot4   3.35f
cc25  bot2  bot5   0.75f
cc34  bot3  bot4  24.37f
cc35  bot3  bot5   2.55f
cc45  bot4  bot5  15.58f

.ends array_wiring

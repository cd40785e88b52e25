# Wake-up bench: no operating point in power-down

## What failed

The wake bench starts with en low. Its operating point came out NaN on every node and the transient never began, while the same decks with en high converged.

## Cause

In power-down the series switch blocks iref and every mirror gate is pulled to its rail, so the internal branches of the tree, the conveyors' fold nodes and the comparator are left with only off transistors between them and any supply. Those nodes have no DC path above the leakage that the models give, and the matrix is near singular.

## Fix

The bench sets `.option rshunt=1e12`, a 1 Tohm conductance from every node to ground. It adds 3.6 pA a node at most, far below the 2 uA power-down limit, and the operating point converges. The circuit is unchanged, because the floating nodes are harmless on silicon where junction leakage holds them.

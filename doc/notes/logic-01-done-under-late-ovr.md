# TRIM_DONE rose after a late OVR rise or EN fall

## Failure

In a version of ldo_trim that raised TRIM_DONE at the edge ending the last strobe, the testbench failed its EN and OVR sweeps for a change placed after edge 75 (one cycle before the last strobe). TRIM_DONE rose although OVR had been high or EN low before the comparator was strobed, and the search did not restart when OVR fell.

## Cause

EN and OVR reach the search through two flip-flops, so the search sees a change two to three edges after it happens. The override mux acts at once, so an OVR rise in the cycle before the last strobe has already moved the tap and VOUT when the comparator evaluates. The search took that decision as valid and finished.

## Fix

A confirm cycle follows the last decision, and TRIM_DONE rises at the next edge only if EN is still high and OVR still low. Any change that happened before the last strobe rose is seen there, so the search is abandoned and restarts from code 16. A change during or after the last strobe cannot alter the decision and lets TRIM_DONE rise. The search now takes 75 cycles from its start edge, and TRIM_DONE rises 77.5 us after an EN rise placed between clock edges (Icarus testbench and the co-simulation check deck).

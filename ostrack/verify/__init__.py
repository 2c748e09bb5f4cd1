"""Sign-off checks: Magic DRC, the kit's KLayout deck, netgen LVS, contexts to check in."""

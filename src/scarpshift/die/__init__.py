"""The scarp-shift test die (make die)."""

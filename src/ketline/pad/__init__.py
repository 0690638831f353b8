# Pad netlists

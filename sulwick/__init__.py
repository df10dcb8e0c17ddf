"""Sulwick measurement code: the post scripts of the benches.

thd     -- THD of a whole-period record by a coherent DFT at the harmonics
noise   -- input-referred noise integrated from a .noise spectrum and the gain
decode  -- bit errors and eye opening of the whole chain's decode record
records -- reading ngspice wrdata records (shared by the three)
"""

"""Tadlo: a delay-locked loop that makes the read clock of a DRAM PHY.

The project's own Python. Among its modules, ``tadlo.waves`` reads ngspice ``wrdata`` files and
``tadlo.measure`` makes the loop bench's measurements from them (``python3 -m tadlo.measure``).
"""

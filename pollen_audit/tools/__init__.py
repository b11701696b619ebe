"""Drivers of the external tools: Magic, KLayout DRC, netgen LVS, Icarus Verilog."""

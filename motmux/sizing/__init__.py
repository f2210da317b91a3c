"""Posynomial sizing of the motmux switches and buffer."""

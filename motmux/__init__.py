"""motmux design tools."""

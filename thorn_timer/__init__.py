"""Sizing and layout of SKY130 time-domain blocks for the WTA16 tile."""

__version__ = "0.1.0"

"""Measurement code and link model of the dorsaltaprx receive slice."""

"""Measurement code of the KOMET-XTAL benches and model."""

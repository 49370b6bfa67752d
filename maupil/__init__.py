"""Maupil clock multiplier: bench and measurement code."""

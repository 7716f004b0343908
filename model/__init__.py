"""Behavioural model of the mekspikefront channel."""

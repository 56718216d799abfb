"""Leaf schematic generators"""

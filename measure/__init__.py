"""Birch-Lock measurements"""

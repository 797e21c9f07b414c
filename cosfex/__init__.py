"""Cosfex measurement and link model"""

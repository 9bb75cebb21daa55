"""Nagsteer measurement code"""

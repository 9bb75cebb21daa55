"""Nagsteer measurement code: glitch energy, settling, DNL/INL, weight walk and SFDR."""

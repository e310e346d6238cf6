"""cumbias"""

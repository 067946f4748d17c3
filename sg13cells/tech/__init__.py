"""SG13G2 technology data"""

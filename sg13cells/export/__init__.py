"""Cell view writers"""

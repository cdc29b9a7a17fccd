"""LIAS layout scripts"""
